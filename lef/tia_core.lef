# tia_core written by morgm core from layout/floorplan.toml and build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_core
    CLASS BLOCK  ;
    FOREIGN tia_core 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 122.430 BY 101.550 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 5.790 40.890 6.080 46.655 ;
        END
    END in
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 35.280 54.905 36.480 81.635 ;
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
                RECT 120.040 1.435 121.240 52.875 ;
        END
    END vb
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal3 ;
                RECT 41.440 40.065 42.640 51.365 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal3 ;
                RECT 118.560 4.665 119.760 43.075 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 122.430 101.550 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 122.430 101.550 ;
        LAYER Metal3 ;
            RECT 1.180 1.890 1.470 28.780 ;
            RECT 15.070 46.320 15.450 46.700 ;
            RECT 15.070 35.900 15.450 36.280 ;
            RECT 21.160 66.080 21.450 74.190 ;
            RECT 20.560 61.850 20.850 70.960 ;
            RECT 19.960 67.080 20.250 75.190 ;
            RECT 19.360 62.850 19.650 69.960 ;
            RECT 1.390 91.610 1.680 97.220 ;
            RECT 15.115 46.260 15.405 46.760 ;
            RECT 23.250 46.365 23.540 52.210 ;
            RECT 23.250 55.150 23.540 62.430 ;
            RECT 14.490 62.035 14.780 62.535 ;
            RECT 46.030 62.140 46.320 63.140 ;
            RECT 15.115 35.945 15.405 37.080 ;
            RECT 36.540 36.685 36.830 37.185 ;
            RECT 44.350 36.685 44.640 37.185 ;
            RECT 43.730 36.790 44.020 66.370 ;
            RECT 45.940 67.125 47.140 84.865 ;
            RECT 22.545 67.125 23.745 84.865 ;
            RECT 88.470 83.665 89.670 84.865 ;
            RECT 66.700 83.665 67.900 84.865 ;
            RECT 44.430 83.665 45.630 84.865 ;
            RECT 24.060 83.665 25.260 84.865 ;
            RECT 1.400 83.665 2.600 84.865 ;
            RECT 96.270 1.435 97.470 52.875 ;
            RECT 72.500 1.435 73.700 52.875 ;
            RECT 48.730 1.435 49.930 52.875 ;
            RECT 24.960 1.435 26.160 52.875 ;
            RECT 1.190 1.435 2.390 52.875 ;
            RECT 35.280 51.675 36.480 52.875 ;
            RECT 41.520 51.675 42.720 62.595 ;
            RECT 20.670 51.675 21.870 62.595 ;
            RECT 88.470 80.435 89.670 81.635 ;
            RECT 66.700 80.435 67.900 81.635 ;
            RECT 43.730 80.435 44.930 81.635 ;
            RECT 24.760 80.435 25.960 81.635 ;
            RECT 1.400 80.435 2.600 81.635 ;
            RECT 96.210 80.435 97.410 92.355 ;
            RECT 72.500 80.435 73.700 92.355 ;
            RECT 48.800 80.435 50.000 92.355 ;
            RECT 26.300 80.435 27.500 92.355 ;
            RECT 3.600 80.435 4.800 92.355 ;
            RECT 33.805 55.905 35.005 87.365 ;
            RECT 86.270 84.665 87.470 87.365 ;
            RECT 68.900 84.665 70.100 87.365 ;
            RECT 42.230 84.665 43.430 87.365 ;
            RECT 20.260 84.665 21.460 87.365 ;
            RECT 5.100 84.665 6.300 87.365 ;
            RECT 12.280 50.165 13.480 61.885 ;
            RECT 84.790 50.165 85.990 86.865 ;
            RECT 64.410 50.165 65.610 86.865 ;
            RECT 39.930 50.165 41.130 86.865 ;
            RECT 27.750 50.165 28.950 86.865 ;
            RECT 6.575 50.165 7.775 86.865 ;
            RECT 94.730 50.165 95.930 95.585 ;
            RECT 74.020 50.165 75.220 95.585 ;
            RECT 50.300 50.165 51.500 95.585 ;
            RECT 29.290 50.165 30.490 95.585 ;
            RECT 8.075 50.165 9.275 95.585 ;
            RECT 100.780 4.665 101.980 43.075 ;
            RECT 80.690 4.665 81.890 43.075 ;
            RECT 60.610 4.665 61.810 43.075 ;
            RECT 39.930 4.665 41.130 43.075 ;
            RECT 20.440 4.665 21.640 43.075 ;
            RECT 2.665 4.665 3.865 43.075 ;
            RECT 4.415 41.890 4.705 42.620 ;
            RECT 8.880 40.865 10.080 43.075 ;
            RECT 36.455 41.875 37.655 43.075 ;
            RECT 45.175 41.020 45.465 42.620 ;
            RECT 18.960 41.875 20.160 56.895 ;
            RECT 10.365 41.875 11.565 56.895 ;
            RECT 0.615 42.330 0.905 71.110 ;
            RECT 38.420 41.875 39.620 67.825 ;
            RECT 30.770 41.875 31.970 67.825 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 122.430 101.550 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 122.430 101.550 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 122.430 101.550 ;
    END
END tia_core
END LIBRARY

