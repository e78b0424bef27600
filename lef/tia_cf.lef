# tia_cf written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_cf
    CLASS BLOCK  ;
    FOREIGN tia_cf 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 13.480 BY 14.630 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.550 12.920 6.930 13.300 ;
        END
    END in
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 6.550 1.000 6.930 1.380 ;
        END
    END out
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 7.065 0.355 7.565 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 13.480 14.630 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 13.480 14.630 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 13.480 14.630 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 13.480 14.630 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 13.480 14.630 ;
    END
END tia_cf
END LIBRARY

