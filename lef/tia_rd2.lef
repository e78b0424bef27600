# tia_rd2 written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_rd2
    CLASS BLOCK  ;
    FOREIGN tia_rd2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 14.770 BY 8.610 ;
    SYMMETRY X Y ;
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.890 13.880 2.180 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 7.430 14.705 7.720 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 14.770 8.610 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 14.705 1.180 ;
    END
END tia_rd2
END LIBRARY

