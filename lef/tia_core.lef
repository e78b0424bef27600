# tia_core written by morgm core from layout/floorplan.toml and build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_core
    CLASS BLOCK  ;
    FOREIGN tia_core 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 122.430 BY 104.050 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 9.380 5.685 10.080 12.960 ;
        END
    END in
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 50.200 20.005 51.400 95.090 ;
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
                RECT 51.720 16.775 52.920 72.580 ;
        END
    END vb
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal3 ;
                RECT 34.670 16.750 37.070 46.950 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal3 ;
                RECT 25.960 8.400 28.360 22.850 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 122.430 104.050 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 122.430 104.050 ;
        LAYER Metal3 ;
            RECT 19.570 12.420 19.950 12.800 ;
            RECT 19.570 1.000 19.950 1.380 ;
            RECT 3.600 31.190 4.500 32.090 ;
            RECT 1.800 31.190 2.700 32.090 ;
            RECT 0.000 58.130 0.900 59.030 ;
            RECT 18.900 37.920 20.100 56.530 ;
            RECT 21.100 42.790 22.300 49.660 ;
            RECT 1.900 37.020 17.200 37.310 ;
            RECT 0.100 33.790 17.200 34.080 ;
            RECT 3.700 39.660 17.200 39.950 ;
            RECT 3.700 45.530 17.200 45.820 ;
            RECT 1.900 54.630 17.200 54.920 ;
            RECT 0.100 51.400 17.200 51.690 ;
            RECT 26.290 32.290 26.580 46.240 ;
            RECT 25.690 35.520 25.980 49.470 ;
            RECT 1.180 62.175 1.470 86.615 ;
            RECT 1.390 94.345 1.680 99.465 ;
            RECT 19.410 12.260 20.110 12.960 ;
            RECT 7.280 12.260 7.980 17.515 ;
            RECT 5.190 20.045 5.890 20.745 ;
            RECT 31.920 18.855 32.620 20.745 ;
            RECT 3.700 20.045 4.400 31.990 ;
            RECT 19.410 0.840 20.110 2.385 ;
            RECT 29.440 1.685 30.140 2.895 ;
            RECT 41.110 0.685 41.810 2.385 ;
            RECT 1.900 1.685 2.600 31.990 ;
            RECT 18.900 46.625 20.100 47.825 ;
            RECT 27.600 35.065 28.800 47.825 ;
            RECT 0.310 58.435 0.600 72.125 ;
            RECT 120.040 61.720 121.240 72.580 ;
            RECT 96.270 61.720 97.470 72.580 ;
            RECT 72.500 61.720 73.700 72.580 ;
            RECT 48.730 61.720 49.930 72.580 ;
            RECT 24.960 61.720 26.160 72.580 ;
            RECT 1.190 61.720 2.390 72.580 ;
            RECT 120.040 66.550 121.240 72.580 ;
            RECT 96.270 66.550 97.470 72.580 ;
            RECT 72.500 66.550 73.700 72.580 ;
            RECT 48.730 66.550 49.930 72.580 ;
            RECT 24.960 66.550 26.160 72.580 ;
            RECT 1.190 66.550 2.390 72.580 ;
            RECT 120.040 71.380 121.240 72.580 ;
            RECT 96.270 71.380 97.470 72.580 ;
            RECT 72.500 71.380 73.700 72.580 ;
            RECT 48.730 71.380 49.930 72.580 ;
            RECT 24.960 71.380 26.160 72.580 ;
            RECT 1.190 71.380 2.390 72.580 ;
            RECT 120.040 71.380 121.240 77.410 ;
            RECT 96.270 71.380 97.470 77.410 ;
            RECT 72.500 71.380 73.700 77.410 ;
            RECT 48.730 71.380 49.930 77.410 ;
            RECT 24.960 71.380 26.160 77.410 ;
            RECT 1.190 71.380 2.390 77.410 ;
            RECT 120.040 71.380 121.240 82.240 ;
            RECT 96.270 71.380 97.470 82.240 ;
            RECT 72.500 71.380 73.700 82.240 ;
            RECT 48.730 71.380 49.930 82.240 ;
            RECT 24.960 71.380 26.160 82.240 ;
            RECT 1.190 71.380 2.390 82.240 ;
            RECT 120.040 71.380 121.240 87.070 ;
            RECT 96.270 71.380 97.470 87.070 ;
            RECT 72.500 71.380 73.700 87.070 ;
            RECT 48.730 71.380 49.930 87.070 ;
            RECT 24.960 71.380 26.160 87.070 ;
            RECT 1.190 71.380 2.390 87.070 ;
            RECT 44.850 31.835 46.050 95.090 ;
            RECT 96.210 93.890 97.410 95.090 ;
            RECT 72.500 93.890 73.700 95.090 ;
            RECT 48.700 93.890 49.900 95.090 ;
            RECT 25.100 93.890 26.300 95.090 ;
            RECT 1.400 93.890 2.600 95.090 ;
            RECT 96.210 93.890 97.410 99.920 ;
            RECT 72.500 93.890 73.700 99.920 ;
            RECT 48.700 93.890 49.900 99.920 ;
            RECT 25.100 93.890 26.300 99.920 ;
            RECT 1.400 93.890 2.600 99.920 ;
            RECT 46.375 21.005 47.575 44.095 ;
            RECT 43.350 42.895 44.550 44.095 ;
            RECT 41.110 4.420 42.310 46.350 ;
            RECT 35.510 35.720 37.910 46.950 ;
            RECT 35.510 43.550 37.910 46.950 ;
            RECT 35.510 44.550 37.910 51.780 ;
            RECT 93.530 44.550 95.930 99.175 ;
            RECT 74.020 44.550 76.420 99.175 ;
            RECT 53.200 44.550 55.600 99.175 ;
            RECT 29.890 44.550 32.290 99.175 ;
            RECT 32.575 44.550 34.975 99.175 ;
            RECT 5.905 5.835 8.305 10.800 ;
            RECT 12.280 5.865 14.680 10.800 ;
            RECT 28.615 8.400 31.015 13.300 ;
            RECT 31.315 0.090 33.715 10.800 ;
            RECT 42.585 4.860 44.985 10.800 ;
            RECT 11.165 8.400 13.565 22.850 ;
            RECT 37.395 8.400 39.795 29.355 ;
            RECT 21.710 9.455 22.000 46.370 ;
            RECT 117.360 8.400 119.760 67.005 ;
            RECT 97.800 8.400 100.200 67.005 ;
            RECT 69.840 8.400 72.240 67.005 ;
            RECT 55.880 8.400 58.280 67.005 ;
            RECT 21.920 8.400 24.320 67.005 ;
            RECT 38.165 8.400 40.565 67.005 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 122.430 104.050 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 122.430 104.050 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 122.430 104.050 ;
    END
END tia_core
END LIBRARY

