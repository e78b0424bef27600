# tia_input written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_input
    CLASS BLOCK  ;
    FOREIGN tia_input 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 24.730 BY 7.300 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.890 23.840 2.180 ;
        END
    END in
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 6.120 24.665 6.410 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 5.120 23.840 5.410 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 24.730 7.300 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 24.665 1.180 ;
    END
END tia_input
END LIBRARY

