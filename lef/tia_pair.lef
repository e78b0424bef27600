# tia_pair written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_pair
    CLASS BLOCK  ;
    FOREIGN tia_pair 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 29.750 BY 17.040 ;
    SYMMETRY X Y ;
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 6.330 28.650 6.620 ;
        END
    END out
    PIN t
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.275 7.830 29.475 8.120 ;
        END
    END t
    PIN vb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 2.100 28.650 2.390 ;
        END
    END vb
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 7.330 28.650 7.620 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 3.100 28.650 3.390 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 29.750 17.040 ;
        LAYER Metal2 ;
            RECT 0.275 1.100 29.475 1.390 ;
            RECT 1.100 14.150 28.650 14.440 ;
            RECT 1.100 15.150 28.650 15.440 ;
            RECT 0.275 15.650 29.475 15.940 ;
            RECT 1.100 10.920 28.650 11.210 ;
            RECT 1.100 9.920 28.650 10.210 ;
            RECT 0.275 8.920 29.475 9.210 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 29.750 17.040 ;
    END
END tia_pair
END LIBRARY

