# tia_cvb written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_cvb
    CLASS BLOCK  ;
    FOREIGN tia_cvb 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 107.930 BY 32.900 ;
    SYMMETRY X Y ;
    PIN vb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.890 107.040 2.180 ;
        END
    END vb
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 5.120 107.865 5.410 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 107.930 32.900 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 107.865 1.180 ;
            RECT 0.065 10.440 107.865 10.730 ;
            RECT 0.890 7.210 107.040 7.500 ;
            RECT 0.065 6.210 107.865 6.500 ;
            RECT 0.065 15.760 107.865 16.050 ;
            RECT 0.890 12.530 107.040 12.820 ;
            RECT 0.065 11.530 107.865 11.820 ;
            RECT 0.065 21.080 107.865 21.370 ;
            RECT 0.890 17.850 107.040 18.140 ;
            RECT 0.065 16.850 107.865 17.140 ;
            RECT 0.065 26.400 107.865 26.690 ;
            RECT 0.890 23.170 107.040 23.460 ;
            RECT 0.065 22.170 107.865 22.460 ;
            RECT 0.065 31.720 107.865 32.010 ;
            RECT 0.890 28.490 107.040 28.780 ;
            RECT 0.065 27.490 107.865 27.780 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 107.930 32.900 ;
    END
END tia_cvb
END LIBRARY

