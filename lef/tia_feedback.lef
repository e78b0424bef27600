# tia_feedback written by morgm tile from layout/arrays.toml
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_feedback
    CLASS BLOCK  ;
    FOREIGN tia_feedback 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 12.970 BY 5.320 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 0.890 12.080 1.180 ;
        END
    END in
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.390 12.080 1.680 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 4.140 12.905 4.430 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 12.970 5.320 ;
        LAYER Metal2 ;
            RECT 0.065 1.890 12.905 2.180 ;
    END
END tia_feedback
END LIBRARY

