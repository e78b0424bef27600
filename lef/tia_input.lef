# tia_input written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_input
    CLASS BLOCK  ;
    FOREIGN tia_input 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 21.290 BY 6.300 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 0.890 20.400 1.180 ;
        END
    END in
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 4.620 21.225 4.910 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 5.120 20.400 5.410 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 21.290 6.300 ;
        LAYER Metal2 ;
            RECT 0.065 1.390 21.225 1.680 ;
    END
END tia_input
END LIBRARY

