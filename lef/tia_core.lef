# tia_core written by morgm core from layout/floorplan.toml and build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_core
    CLASS BLOCK  ;
    FOREIGN tia_core 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 122.430 BY 103.170 ;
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
                RECT 50.200 19.505 51.400 94.210 ;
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
                RECT 54.850 16.275 56.050 71.700 ;
        END
    END vb
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal3 ;
                RECT 40.710 16.220 43.110 41.660 ;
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
            RECT 0.000 0.000 122.430 103.170 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 122.430 103.170 ;
        LAYER Metal3 ;
            RECT 19.320 11.920 19.700 12.300 ;
            RECT 19.320 1.000 19.700 1.380 ;
            RECT 3.600 30.400 4.500 31.300 ;
            RECT 1.800 30.400 2.700 31.300 ;
            RECT 0.000 57.250 0.900 58.150 ;
            RECT 21.960 37.485 23.160 55.295 ;
            RECT 24.160 42.325 25.360 48.455 ;
            RECT 1.900 36.230 20.260 36.520 ;
            RECT 0.100 33.000 20.260 33.290 ;
            RECT 3.700 38.840 20.260 39.130 ;
            RECT 3.700 44.680 20.260 44.970 ;
            RECT 1.900 53.750 20.260 54.040 ;
            RECT 0.100 50.520 20.260 50.810 ;
            RECT 29.350 31.500 29.640 45.450 ;
            RECT 28.750 34.730 29.040 48.680 ;
            RECT 1.180 61.295 1.470 85.735 ;
            RECT 1.390 93.465 1.680 98.585 ;
            RECT 19.160 11.760 19.860 12.460 ;
            RECT 7.280 11.760 7.980 17.015 ;
            RECT 5.190 19.545 5.890 20.245 ;
            RECT 31.920 18.325 32.620 20.245 ;
            RECT 3.700 19.545 4.400 31.200 ;
            RECT 19.160 0.840 19.860 2.385 ;
            RECT 28.940 1.685 29.640 2.895 ;
            RECT 44.210 0.685 44.910 2.385 ;
            RECT 1.900 1.685 2.600 31.200 ;
            RECT 21.960 45.790 23.160 46.990 ;
            RECT 66.270 34.275 67.470 46.990 ;
            RECT 30.660 34.275 31.860 46.990 ;
            RECT 0.310 57.555 0.600 71.245 ;
            RECT 120.040 60.840 121.240 71.700 ;
            RECT 96.270 60.840 97.470 71.700 ;
            RECT 72.500 60.840 73.700 71.700 ;
            RECT 48.730 60.840 49.930 71.700 ;
            RECT 24.960 60.840 26.160 71.700 ;
            RECT 1.190 60.840 2.390 71.700 ;
            RECT 120.040 65.670 121.240 71.700 ;
            RECT 96.270 65.670 97.470 71.700 ;
            RECT 72.500 65.670 73.700 71.700 ;
            RECT 48.730 65.670 49.930 71.700 ;
            RECT 24.960 65.670 26.160 71.700 ;
            RECT 1.190 65.670 2.390 71.700 ;
            RECT 120.040 70.500 121.240 71.700 ;
            RECT 96.270 70.500 97.470 71.700 ;
            RECT 72.500 70.500 73.700 71.700 ;
            RECT 48.730 70.500 49.930 71.700 ;
            RECT 24.960 70.500 26.160 71.700 ;
            RECT 1.190 70.500 2.390 71.700 ;
            RECT 120.040 70.500 121.240 76.530 ;
            RECT 96.270 70.500 97.470 76.530 ;
            RECT 72.500 70.500 73.700 76.530 ;
            RECT 48.730 70.500 49.930 76.530 ;
            RECT 24.960 70.500 26.160 76.530 ;
            RECT 1.190 70.500 2.390 76.530 ;
            RECT 120.040 70.500 121.240 81.360 ;
            RECT 96.270 70.500 97.470 81.360 ;
            RECT 72.500 70.500 73.700 81.360 ;
            RECT 48.730 70.500 49.930 81.360 ;
            RECT 24.960 70.500 26.160 81.360 ;
            RECT 1.190 70.500 2.390 81.360 ;
            RECT 120.040 70.500 121.240 86.190 ;
            RECT 96.270 70.500 97.470 86.190 ;
            RECT 72.500 70.500 73.700 86.190 ;
            RECT 48.730 70.500 49.930 86.190 ;
            RECT 24.960 70.500 26.160 86.190 ;
            RECT 1.190 70.500 2.390 86.190 ;
            RECT 64.070 31.045 65.270 94.210 ;
            RECT 32.860 31.045 34.060 94.210 ;
            RECT 96.210 93.010 97.410 94.210 ;
            RECT 72.500 93.010 73.700 94.210 ;
            RECT 48.800 93.010 50.000 94.210 ;
            RECT 25.100 93.010 26.300 94.210 ;
            RECT 1.400 93.010 2.600 94.210 ;
            RECT 96.210 93.010 97.410 99.040 ;
            RECT 72.500 93.010 73.700 99.040 ;
            RECT 48.800 93.010 50.000 99.040 ;
            RECT 25.100 93.010 26.300 99.040 ;
            RECT 1.400 93.010 2.600 99.040 ;
            RECT 47.510 20.505 48.710 43.305 ;
            RECT 62.570 42.105 63.770 43.305 ;
            RECT 34.360 42.105 35.560 43.305 ;
            RECT 44.840 3.820 47.240 41.660 ;
            RECT 61.390 34.930 63.790 41.660 ;
            RECT 34.335 34.930 36.735 41.660 ;
            RECT 59.890 39.260 62.290 45.160 ;
            RECT 35.835 39.260 38.235 45.160 ;
            RECT 59.890 39.260 62.290 50.990 ;
            RECT 35.835 39.260 38.235 50.990 ;
            RECT 93.530 39.260 95.930 98.295 ;
            RECT 74.020 39.260 76.420 98.295 ;
            RECT 44.800 39.260 47.200 98.295 ;
            RECT 35.890 39.260 38.290 98.295 ;
            RECT 38.575 39.260 40.975 98.295 ;
            RECT 5.005 6.435 6.205 15.330 ;
            RECT 12.280 5.615 14.680 15.930 ;
            RECT 28.115 11.030 30.515 15.930 ;
            RECT 30.715 0.090 33.115 15.930 ;
            RECT 43.385 5.430 44.585 15.330 ;
            RECT 9.065 13.530 11.465 22.350 ;
            RECT 33.695 13.530 36.095 28.565 ;
            RECT 24.160 14.130 25.360 45.990 ;
            RECT 117.360 13.530 119.760 66.125 ;
            RECT 97.800 13.530 100.200 66.125 ;
            RECT 69.840 13.530 72.240 66.125 ;
            RECT 51.680 13.530 54.080 66.125 ;
            RECT 56.320 13.530 58.720 66.125 ;
            RECT 76.765 13.530 79.165 66.125 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 122.430 103.170 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 122.430 103.170 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 122.430 103.170 ;
    END
END tia_core
END LIBRARY

