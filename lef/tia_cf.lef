# tia_cf written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_cf
    CLASS BLOCK  ;
    FOREIGN tia_cf 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 12.980 BY 14.130 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.300 12.420 6.680 12.800 ;
        END
    END in
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.300 1.000 6.680 1.380 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 6.815 0.355 7.315 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 12.980 14.130 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 12.980 14.130 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 12.980 14.130 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 12.980 14.130 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 12.980 14.130 ;
    END
END tia_cf
END LIBRARY

