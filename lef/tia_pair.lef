# tia_pair written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_pair
    CLASS BLOCK  ;
    FOREIGN tia_pair 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 22.300 BY 27.840 ;
    SYMMETRY X Y ;
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 1.800 0.000 2.700 0.900 ;
        END
    END out
    PIN t
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 18.900 6.730 20.100 25.340 ;
        END
    END t
    PIN vb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 0.000 26.940 0.900 27.840 ;
        END
    END vb
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal3 ;
                RECT 21.100 11.600 22.300 18.470 ;
        END
    END vss
    PIN x
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 3.600 0.000 4.500 0.900 ;
        END
    END x
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 22.300 27.840 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 22.300 27.840 ;
        LAYER Metal3 ;
            RECT 1.900 5.830 17.200 6.120 ;
            RECT 0.100 2.600 17.200 2.890 ;
            RECT 3.700 8.470 17.200 8.760 ;
            RECT 3.700 14.340 17.200 14.630 ;
            RECT 1.900 23.440 17.200 23.730 ;
            RECT 0.100 20.210 17.200 20.500 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 22.300 27.840 ;
    END
END tia_pair
END LIBRARY

