# tia_rd1 written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_rd1
    CLASS BLOCK  ;
    FOREIGN tia_rd1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 13.570 BY 12.770 ;
    SYMMETRY X Y ;
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.390 12.680 2.190 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 11.590 13.505 11.880 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 2.900 12.680 3.190 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 13.570 12.770 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 13.505 1.180 ;
    END
END tia_rd1
END LIBRARY

