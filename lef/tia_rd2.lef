# tia_rd2 written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_rd2
    CLASS BLOCK  ;
    FOREIGN tia_rd2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 11.470 BY 13.500 ;
    SYMMETRY X Y ;
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 2.400 10.580 2.690 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 11.810 11.405 12.610 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 11.470 13.500 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 11.405 1.690 ;
    END
END tia_rd2
END LIBRARY

