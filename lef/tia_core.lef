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
                RECT 5.380 40.685 6.080 46.860 ;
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
                RECT 5.380 36.585 6.080 37.285 ;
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
                RECT 41.550 40.520 41.840 50.910 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal3 ;
                RECT 118.560 4.665 119.760 49.075 ;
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
            RECT 14.910 46.160 15.610 46.860 ;
            RECT 22.840 46.160 23.540 52.415 ;
            RECT 22.840 54.945 23.540 62.635 ;
            RECT 14.080 61.935 14.780 62.635 ;
            RECT 45.620 61.935 46.320 63.345 ;
            RECT 14.910 35.740 15.610 37.285 ;
            RECT 36.130 36.585 36.830 37.285 ;
            RECT 43.940 36.585 44.640 37.285 ;
            RECT 42.920 36.585 43.620 66.575 ;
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
            RECT 40.720 51.675 41.920 62.595 ;
            RECT 26.470 51.675 27.670 62.595 ;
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
            RECT 11.880 50.165 13.080 61.885 ;
            RECT 84.790 50.165 85.990 86.865 ;
            RECT 64.410 50.165 65.610 86.865 ;
            RECT 50.330 50.165 51.530 86.865 ;
            RECT 27.950 50.165 29.150 86.865 ;
            RECT 6.575 50.165 7.775 86.865 ;
            RECT 94.730 50.165 95.930 95.585 ;
            RECT 74.020 50.165 75.220 95.585 ;
            RECT 51.800 50.165 53.000 95.585 ;
            RECT 29.490 50.165 30.690 95.585 ;
            RECT 8.075 50.165 9.275 95.585 ;
            RECT 100.780 4.665 101.980 49.075 ;
            RECT 80.690 4.665 81.890 49.075 ;
            RECT 60.610 4.665 61.810 49.075 ;
            RECT 40.030 4.665 41.230 49.075 ;
            RECT 20.440 4.665 21.640 49.075 ;
            RECT 2.665 4.665 3.865 49.075 ;
            RECT 0.615 41.890 0.905 48.620 ;
            RECT 8.880 40.865 10.080 49.075 ;
            RECT 36.455 41.875 37.655 49.075 ;
            RECT 45.175 41.020 45.465 48.620 ;
            RECT 18.960 47.875 20.160 56.895 ;
            RECT 4.165 47.875 5.365 56.895 ;
            RECT 10.405 47.875 11.605 71.565 ;
            RECT 38.520 47.875 39.720 67.825 ;
            RECT 30.970 47.875 32.170 67.825 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 122.430 101.550 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 122.430 101.550 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 122.430 101.550 ;
    END
END tia_core
END LIBRARY

