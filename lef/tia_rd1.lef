# tia_rd1 written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_rd1
    CLASS BLOCK  ;
    FOREIGN tia_rd1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 11.170 BY 13.340 ;
    SYMMETRY X Y ;
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.420 10.280 2.220 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 12.160 11.105 12.450 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 2.930 10.280 3.220 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 11.170 13.340 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 11.105 1.180 ;
    END
END tia_rd1
END LIBRARY

