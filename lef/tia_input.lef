# tia_input written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_input
    CLASS BLOCK  ;
    FOREIGN tia_input 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 24.730 BY 6.810 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 0.890 23.840 1.180 ;
        END
    END in
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 5.120 24.665 5.920 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 4.120 23.840 4.410 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 24.730 6.810 ;
    END
END tia_input
END LIBRARY

