# tia_rd1 written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_rd1
    CLASS BLOCK  ;
    FOREIGN tia_rd1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 11.970 BY 13.060 ;
    SYMMETRY X Y ;
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.420 11.080 2.220 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 11.880 11.905 12.170 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 2.930 11.080 3.220 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 11.970 13.060 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 11.905 1.180 ;
    END
END tia_rd1
END LIBRARY

