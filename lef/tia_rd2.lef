# tia_rd2 written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_rd2
    CLASS BLOCK  ;
    FOREIGN tia_rd2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 14.370 BY 8.270 ;
    SYMMETRY X Y ;
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 0.890 13.480 1.180 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 7.090 14.305 7.380 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 14.370 8.270 ;
        LAYER Metal2 ;
            RECT 0.065 1.390 14.305 1.680 ;
    END
END tia_rd2
END LIBRARY

