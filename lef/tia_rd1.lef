# tia_rd1 written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_rd1
    CLASS BLOCK  ;
    FOREIGN tia_rd1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 13.570 BY 12.800 ;
    SYMMETRY X Y ;
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.420 12.680 2.220 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 11.620 13.505 11.910 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 2.930 12.680 3.220 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 13.570 12.800 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 13.505 1.180 ;
    END
END tia_rd1
END LIBRARY

