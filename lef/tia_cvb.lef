# tia_cvb written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_cvb
    CLASS BLOCK  ;
    FOREIGN tia_cvb 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 107.930 BY 29.900 ;
    SYMMETRY X Y ;
    PIN vb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 0.890 107.040 1.180 ;
        END
    END vb
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 4.620 107.865 4.910 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 107.930 29.900 ;
        LAYER Metal2 ;
            RECT 0.065 1.390 107.865 1.680 ;
            RECT 0.065 9.440 107.865 9.730 ;
            RECT 0.065 6.210 107.865 6.500 ;
            RECT 0.890 5.710 107.040 6.000 ;
            RECT 0.065 14.260 107.865 14.550 ;
            RECT 0.065 11.030 107.865 11.320 ;
            RECT 0.890 10.530 107.040 10.820 ;
            RECT 0.065 19.080 107.865 19.370 ;
            RECT 0.065 15.850 107.865 16.140 ;
            RECT 0.890 15.350 107.040 15.640 ;
            RECT 0.065 23.900 107.865 24.190 ;
            RECT 0.065 20.670 107.865 20.960 ;
            RECT 0.890 20.170 107.040 20.460 ;
            RECT 0.065 28.720 107.865 29.010 ;
            RECT 0.065 25.490 107.865 25.780 ;
            RECT 0.890 24.990 107.040 25.280 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 107.930 29.900 ;
    END
END tia_cvb
END LIBRARY

