# tia_pair written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_pair
    CLASS BLOCK  ;
    FOREIGN tia_pair 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 29.750 BY 14.040 ;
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
                RECT 0.275 5.330 29.475 5.620 ;
        END
    END t
    PIN vb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 1.100 28.650 1.390 ;
        END
    END vb
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 5.830 28.650 6.120 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 1.600 28.650 1.890 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 29.750 14.040 ;
        LAYER Metal2 ;
            RECT 0.275 2.100 29.475 2.390 ;
            RECT 0.275 11.650 29.475 11.940 ;
            RECT 1.100 12.150 28.650 12.440 ;
            RECT 1.100 12.650 28.650 12.940 ;
            RECT 0.275 8.420 29.475 8.710 ;
            RECT 1.100 7.920 28.650 8.210 ;
            RECT 1.100 7.420 28.650 7.710 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 29.750 14.040 ;
    END
END tia_pair
END LIBRARY

