# tia_feedback written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_feedback
    CLASS BLOCK  ;
    FOREIGN tia_feedback 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.270 BY 8.070 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 5.890 6.380 6.180 ;
        END
    END in
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.890 6.380 2.180 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 6.890 7.205 7.180 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 7.270 8.070 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 7.205 1.180 ;
    END
END tia_feedback
END LIBRARY

