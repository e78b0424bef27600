# tia_rd1 written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_rd1
    CLASS BLOCK  ;
    FOREIGN tia_rd1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 15.170 BY 11.700 ;
    SYMMETRY X Y ;
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.390 14.280 1.680 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 10.520 15.105 10.810 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 0.890 14.280 1.180 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 15.170 11.700 ;
        LAYER Metal2 ;
            RECT 0.065 1.890 15.105 2.180 ;
    END
END tia_rd1
END LIBRARY

