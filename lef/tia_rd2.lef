# tia_rd2 written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_rd2
    CLASS BLOCK  ;
    FOREIGN tia_rd2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 9.670 BY 13.390 ;
    SYMMETRY X Y ;
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 2.400 8.780 2.690 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 11.700 9.605 12.500 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 9.670 13.390 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 9.605 1.690 ;
    END
END tia_rd2
END LIBRARY

