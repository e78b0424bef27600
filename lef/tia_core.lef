# tia_core written by morgm core from layout/floorplan.toml and build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_core
    CLASS BLOCK  ;
    FOREIGN tia_core 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 107.930 BY 102.050 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 5.790 40.990 6.080 47.155 ;
        END
    END in
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 33.560 55.405 34.760 82.135 ;
        END
    END iref
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 5.790 36.685 6.080 37.185 ;
        END
    END out
    PIN vb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 105.540 1.435 106.740 53.375 ;
        END
    END vb
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal3 ;
                RECT 39.340 40.065 40.540 88.365 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal3 ;
                RECT 104.060 4.665 105.260 46.185 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 107.930 102.050 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 107.930 102.050 ;
        LAYER Metal3 ;
            RECT 1.180 1.890 1.470 28.780 ;
            RECT 15.320 46.820 15.700 47.200 ;
            RECT 15.320 35.900 15.700 36.280 ;
            RECT 19.560 66.580 19.850 74.690 ;
            RECT 18.960 62.350 19.250 71.460 ;
            RECT 18.360 67.580 18.650 75.690 ;
            RECT 17.760 63.350 18.050 70.460 ;
            RECT 1.390 92.110 1.680 97.720 ;
            RECT 15.365 46.760 15.655 47.260 ;
            RECT 21.530 46.865 21.820 52.710 ;
            RECT 21.530 55.650 21.820 62.930 ;
            RECT 12.890 62.535 13.180 63.035 ;
            RECT 44.430 62.640 44.720 63.640 ;
            RECT 15.365 35.945 15.655 37.080 ;
            RECT 33.740 36.685 34.030 37.185 ;
            RECT 41.550 36.685 41.840 37.185 ;
            RECT 43.830 36.790 44.120 66.870 ;
            RECT 44.340 67.625 45.540 85.365 ;
            RECT 20.145 67.625 21.345 85.365 ;
            RECT 88.470 84.165 89.670 85.365 ;
            RECT 66.700 84.165 67.900 85.365 ;
            RECT 45.830 84.165 47.030 85.365 ;
            RECT 23.160 84.165 24.360 85.365 ;
            RECT 1.400 84.165 2.600 85.365 ;
            RECT 84.670 1.435 85.870 53.375 ;
            RECT 63.800 1.435 65.000 53.375 ;
            RECT 42.330 1.435 43.530 53.375 ;
            RECT 22.160 1.435 23.360 53.375 ;
            RECT 1.190 1.435 2.390 53.375 ;
            RECT 33.560 52.175 34.760 53.375 ;
            RECT 40.820 52.175 42.020 63.095 ;
            RECT 17.770 52.175 18.970 63.095 ;
            RECT 88.470 80.935 89.670 82.135 ;
            RECT 66.700 80.935 67.900 82.135 ;
            RECT 45.830 80.935 47.030 82.135 ;
            RECT 23.160 80.935 24.360 82.135 ;
            RECT 1.400 80.935 2.600 82.135 ;
            RECT 96.210 80.935 97.410 92.855 ;
            RECT 72.500 80.935 73.700 92.855 ;
            RECT 48.800 80.935 50.000 92.855 ;
            RECT 25.100 80.935 26.300 92.855 ;
            RECT 2.900 80.935 4.100 92.855 ;
            RECT 32.085 56.405 33.285 86.865 ;
            RECT 86.970 85.165 88.170 86.865 ;
            RECT 68.200 85.165 69.400 86.865 ;
            RECT 42.830 85.165 44.030 86.865 ;
            RECT 21.660 85.165 22.860 86.865 ;
            RECT 4.400 85.165 5.600 86.865 ;
            RECT 11.380 61.185 12.580 88.365 ;
            RECT 89.290 86.165 90.490 88.365 ;
            RECT 66.710 86.165 67.910 88.365 ;
            RECT 44.930 86.165 46.130 88.365 ;
            RECT 23.150 86.165 24.350 88.365 ;
            RECT 0.575 86.165 1.775 88.365 ;
            RECT 94.730 87.165 95.930 96.085 ;
            RECT 74.020 87.165 75.220 96.085 ;
            RECT 50.300 87.165 51.500 96.085 ;
            RECT 26.590 87.165 27.790 96.085 ;
            RECT 4.375 87.165 5.575 96.085 ;
            RECT 86.160 4.665 87.360 46.185 ;
            RECT 65.260 4.665 66.460 46.185 ;
            RECT 44.460 4.665 45.660 46.185 ;
            RECT 20.660 4.665 21.860 46.185 ;
            RECT 2.665 4.665 3.865 46.185 ;
            RECT 4.305 41.535 5.505 46.185 ;
            RECT 8.880 41.115 10.080 46.185 ;
            RECT 33.655 44.985 34.855 47.185 ;
            RECT 40.865 40.565 42.065 46.185 ;
            RECT 16.240 44.985 17.440 57.395 ;
            RECT 6.365 44.985 7.565 57.395 ;
            RECT 13.715 45.440 14.005 71.420 ;
            RECT 37.820 44.985 39.020 68.325 ;
            RECT 23.670 44.985 24.870 68.325 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 107.930 102.050 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 107.930 102.050 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 107.930 102.050 ;
    END
END tia_core
END LIBRARY

