# tia_core written by morgm core from layout/floorplan.toml and build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_core
    CLASS BLOCK  ;
    FOREIGN tia_core 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 122.430 BY 103.290 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 9.380 5.685 10.080 12.460 ;
        END
    END in
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 50.200 19.505 51.400 94.330 ;
        END
    END iref
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 9.380 1.685 10.080 2.385 ;
        END
    END out
    PIN vb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 54.850 16.275 56.050 71.820 ;
        END
    END vb
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal3 ;
                RECT 40.710 16.250 43.110 41.690 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal3 ;
                RECT 25.960 13.530 28.360 22.350 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 122.430 103.290 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 122.430 103.290 ;
        LAYER Metal3 ;
            RECT 19.320 11.920 19.700 12.300 ;
            RECT 19.320 1.000 19.700 1.380 ;
            RECT 3.600 30.430 4.500 31.330 ;
            RECT 1.800 30.430 2.700 31.330 ;
            RECT 0.000 57.370 0.900 58.270 ;
            RECT 21.960 37.160 23.160 55.770 ;
            RECT 24.160 42.030 25.360 48.900 ;
            RECT 1.900 36.260 20.260 36.550 ;
            RECT 0.100 33.030 20.260 33.320 ;
            RECT 3.700 38.900 20.260 39.190 ;
            RECT 3.700 44.770 20.260 45.060 ;
            RECT 1.900 53.870 20.260 54.160 ;
            RECT 0.100 50.640 20.260 50.930 ;
            RECT 29.350 31.530 29.640 45.480 ;
            RECT 28.750 34.760 29.040 48.710 ;
            RECT 1.180 61.415 1.470 85.855 ;
            RECT 1.390 93.585 1.680 98.705 ;
            RECT 19.160 11.760 19.860 12.460 ;
            RECT 7.280 11.760 7.980 17.015 ;
            RECT 5.190 19.545 5.890 20.245 ;
            RECT 31.920 18.355 32.620 20.245 ;
            RECT 3.700 19.545 4.400 31.230 ;
            RECT 19.160 0.840 19.860 2.385 ;
            RECT 28.940 1.685 29.640 2.895 ;
            RECT 44.210 0.685 44.910 2.385 ;
            RECT 1.900 1.685 2.600 31.230 ;
            RECT 21.960 45.865 23.160 47.065 ;
            RECT 66.270 34.305 67.470 47.065 ;
            RECT 30.660 34.305 31.860 47.065 ;
            RECT 0.310 57.675 0.600 71.365 ;
            RECT 120.040 60.960 121.240 71.820 ;
            RECT 96.270 60.960 97.470 71.820 ;
            RECT 72.500 60.960 73.700 71.820 ;
            RECT 48.730 60.960 49.930 71.820 ;
            RECT 24.960 60.960 26.160 71.820 ;
            RECT 1.190 60.960 2.390 71.820 ;
            RECT 120.040 65.790 121.240 71.820 ;
            RECT 96.270 65.790 97.470 71.820 ;
            RECT 72.500 65.790 73.700 71.820 ;
            RECT 48.730 65.790 49.930 71.820 ;
            RECT 24.960 65.790 26.160 71.820 ;
            RECT 1.190 65.790 2.390 71.820 ;
            RECT 120.040 70.620 121.240 71.820 ;
            RECT 96.270 70.620 97.470 71.820 ;
            RECT 72.500 70.620 73.700 71.820 ;
            RECT 48.730 70.620 49.930 71.820 ;
            RECT 24.960 70.620 26.160 71.820 ;
            RECT 1.190 70.620 2.390 71.820 ;
            RECT 120.040 70.620 121.240 76.650 ;
            RECT 96.270 70.620 97.470 76.650 ;
            RECT 72.500 70.620 73.700 76.650 ;
            RECT 48.730 70.620 49.930 76.650 ;
            RECT 24.960 70.620 26.160 76.650 ;
            RECT 1.190 70.620 2.390 76.650 ;
            RECT 120.040 70.620 121.240 81.480 ;
            RECT 96.270 70.620 97.470 81.480 ;
            RECT 72.500 70.620 73.700 81.480 ;
            RECT 48.730 70.620 49.930 81.480 ;
            RECT 24.960 70.620 26.160 81.480 ;
            RECT 1.190 70.620 2.390 81.480 ;
            RECT 120.040 70.620 121.240 86.310 ;
            RECT 96.270 70.620 97.470 86.310 ;
            RECT 72.500 70.620 73.700 86.310 ;
            RECT 48.730 70.620 49.930 86.310 ;
            RECT 24.960 70.620 26.160 86.310 ;
            RECT 1.190 70.620 2.390 86.310 ;
            RECT 64.070 31.075 65.270 94.330 ;
            RECT 32.860 31.075 34.060 94.330 ;
            RECT 96.210 93.130 97.410 94.330 ;
            RECT 72.500 93.130 73.700 94.330 ;
            RECT 48.700 93.130 49.900 94.330 ;
            RECT 25.100 93.130 26.300 94.330 ;
            RECT 1.400 93.130 2.600 94.330 ;
            RECT 96.210 93.130 97.410 99.160 ;
            RECT 72.500 93.130 73.700 99.160 ;
            RECT 48.700 93.130 49.900 99.160 ;
            RECT 25.100 93.130 26.300 99.160 ;
            RECT 1.400 93.130 2.600 99.160 ;
            RECT 47.510 20.505 48.710 43.335 ;
            RECT 62.570 42.135 63.770 43.335 ;
            RECT 34.360 42.135 35.560 43.335 ;
            RECT 44.840 3.820 47.240 41.690 ;
            RECT 61.390 34.960 63.790 41.690 ;
            RECT 34.335 34.960 36.735 41.690 ;
            RECT 59.890 39.290 62.290 45.190 ;
            RECT 35.835 39.290 38.235 45.190 ;
            RECT 59.890 39.290 62.290 51.020 ;
            RECT 35.835 39.290 38.235 51.020 ;
            RECT 93.530 39.290 95.930 98.415 ;
            RECT 74.020 39.290 76.420 98.415 ;
            RECT 44.800 39.290 47.200 98.415 ;
            RECT 35.890 39.290 38.290 98.415 ;
            RECT 38.575 39.290 40.975 98.415 ;
            RECT 5.005 6.435 6.205 15.330 ;
            RECT 12.280 5.615 14.680 15.930 ;
            RECT 28.115 11.030 30.515 15.930 ;
            RECT 30.815 0.090 33.215 15.930 ;
            RECT 43.385 5.460 44.585 15.330 ;
            RECT 9.065 13.530 11.465 22.350 ;
            RECT 33.695 13.530 36.095 28.595 ;
            RECT 24.160 14.130 25.360 46.065 ;
            RECT 117.360 13.530 119.760 66.245 ;
            RECT 97.800 13.530 100.200 66.245 ;
            RECT 69.840 13.530 72.240 66.245 ;
            RECT 51.680 13.530 54.080 66.245 ;
            RECT 56.320 13.530 58.720 66.245 ;
            RECT 76.765 13.530 79.165 66.245 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 122.430 103.290 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 122.430 103.290 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 122.430 103.290 ;
    END
END tia_core
END LIBRARY

