# tia_cvb written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_cvb
    CLASS BLOCK  ;
    FOREIGN tia_cvb 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 122.430 BY 29.960 ;
    SYMMETRY X Y ;
    PIN vb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 0.890 121.540 1.690 ;
        END
    END vb
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 4.630 122.365 4.920 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 122.430 29.960 ;
        LAYER Metal2 ;
            RECT 0.065 9.460 122.365 9.750 ;
            RECT 0.890 5.720 121.540 6.520 ;
            RECT 0.065 14.290 122.365 14.580 ;
            RECT 0.890 10.550 121.540 11.350 ;
            RECT 0.065 19.120 122.365 19.410 ;
            RECT 0.890 15.380 121.540 16.180 ;
            RECT 0.065 23.950 122.365 24.240 ;
            RECT 0.890 20.210 121.540 21.010 ;
            RECT 0.065 28.780 122.365 29.070 ;
            RECT 0.890 25.040 121.540 25.840 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 122.430 29.960 ;
    END
END tia_cvb
END LIBRARY

