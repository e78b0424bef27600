# tia_cf written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_cf
    CLASS BLOCK  ;
    FOREIGN tia_cf 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 11.980 BY 13.130 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.800 11.420 6.180 11.800 ;
        END
    END in
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.800 1.000 6.180 1.380 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 6.315 0.355 6.815 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 11.980 13.130 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 11.980 13.130 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 11.980 13.130 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 11.980 13.130 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 11.980 13.130 ;
    END
END tia_cf
END LIBRARY

