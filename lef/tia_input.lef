# tia_input written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_input
    CLASS BLOCK  ;
    FOREIGN tia_input 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 28.170 BY 6.810 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 0.890 27.280 1.180 ;
        END
    END in
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 5.120 28.105 5.920 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 4.120 27.280 4.410 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 28.170 6.810 ;
    END
END tia_input
END LIBRARY

