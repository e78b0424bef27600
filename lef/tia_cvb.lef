# tia_cvb written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_cvb
    CLASS BLOCK  ;
    FOREIGN tia_cvb 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 122.430 BY 32.900 ;
    SYMMETRY X Y ;
    PIN vb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.890 121.540 2.180 ;
        END
    END vb
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 5.120 122.365 5.410 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 122.430 32.900 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 122.365 1.180 ;
            RECT 0.065 10.440 122.365 10.730 ;
            RECT 0.890 7.210 121.540 7.500 ;
            RECT 0.065 6.210 122.365 6.500 ;
            RECT 0.065 15.760 122.365 16.050 ;
            RECT 0.890 12.530 121.540 12.820 ;
            RECT 0.065 11.530 122.365 11.820 ;
            RECT 0.065 21.080 122.365 21.370 ;
            RECT 0.890 17.850 121.540 18.140 ;
            RECT 0.065 16.850 122.365 17.140 ;
            RECT 0.065 26.400 122.365 26.690 ;
            RECT 0.890 23.170 121.540 23.460 ;
            RECT 0.065 22.170 122.365 22.460 ;
            RECT 0.065 31.720 122.365 32.010 ;
            RECT 0.890 28.490 121.540 28.780 ;
            RECT 0.065 27.490 122.365 27.780 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 122.430 32.900 ;
    END
END tia_cvb
END LIBRARY

