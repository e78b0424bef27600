# tia_core written by morgm core from layout/floorplan.toml and build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_core
    CLASS BLOCK  ;
    FOREIGN tia_core 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 122.430 BY 104.830 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 9.380 5.685 10.080 13.460 ;
        END
    END in
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 50.200 20.505 51.400 95.870 ;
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
                RECT 54.360 17.275 55.560 73.360 ;
        END
    END vb
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal3 ;
                RECT 37.060 17.250 39.460 47.730 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal3 ;
                RECT 29.100 9.090 31.500 23.350 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 122.430 104.830 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 122.430 104.830 ;
        LAYER Metal3 ;
            RECT 19.820 12.920 20.200 13.300 ;
            RECT 19.820 1.000 20.200 1.380 ;
            RECT 3.600 31.970 4.500 32.870 ;
            RECT 1.800 31.970 2.700 32.870 ;
            RECT 0.000 58.910 0.900 59.810 ;
            RECT 18.900 38.700 20.100 57.310 ;
            RECT 21.100 43.570 22.300 50.440 ;
            RECT 1.900 37.800 17.200 38.090 ;
            RECT 0.100 34.570 17.200 34.860 ;
            RECT 3.700 40.440 17.200 40.730 ;
            RECT 3.700 46.310 17.200 46.600 ;
            RECT 1.900 55.410 17.200 55.700 ;
            RECT 0.100 52.180 17.200 52.470 ;
            RECT 26.290 33.070 26.580 47.020 ;
            RECT 25.690 36.300 25.980 50.250 ;
            RECT 1.180 62.955 1.470 87.395 ;
            RECT 1.390 95.125 1.680 100.245 ;
            RECT 19.660 12.760 20.360 13.460 ;
            RECT 7.280 12.760 7.980 18.015 ;
            RECT 5.190 20.545 5.890 21.245 ;
            RECT 35.360 19.355 36.060 21.245 ;
            RECT 3.700 20.545 4.400 32.770 ;
            RECT 19.660 0.840 20.360 2.385 ;
            RECT 29.940 1.685 30.640 2.895 ;
            RECT 41.610 0.685 42.310 2.385 ;
            RECT 1.900 1.685 2.600 32.770 ;
            RECT 18.900 47.405 20.100 48.605 ;
            RECT 27.600 35.845 28.800 48.605 ;
            RECT 0.310 59.215 0.600 72.905 ;
            RECT 120.040 62.500 121.240 73.360 ;
            RECT 96.270 62.500 97.470 73.360 ;
            RECT 72.500 62.500 73.700 73.360 ;
            RECT 48.730 62.500 49.930 73.360 ;
            RECT 24.960 62.500 26.160 73.360 ;
            RECT 1.190 62.500 2.390 73.360 ;
            RECT 120.040 67.330 121.240 73.360 ;
            RECT 96.270 67.330 97.470 73.360 ;
            RECT 72.500 67.330 73.700 73.360 ;
            RECT 48.730 67.330 49.930 73.360 ;
            RECT 24.960 67.330 26.160 73.360 ;
            RECT 1.190 67.330 2.390 73.360 ;
            RECT 120.040 72.160 121.240 73.360 ;
            RECT 96.270 72.160 97.470 73.360 ;
            RECT 72.500 72.160 73.700 73.360 ;
            RECT 48.730 72.160 49.930 73.360 ;
            RECT 24.960 72.160 26.160 73.360 ;
            RECT 1.190 72.160 2.390 73.360 ;
            RECT 120.040 72.160 121.240 78.190 ;
            RECT 96.270 72.160 97.470 78.190 ;
            RECT 72.500 72.160 73.700 78.190 ;
            RECT 48.730 72.160 49.930 78.190 ;
            RECT 24.960 72.160 26.160 78.190 ;
            RECT 1.190 72.160 2.390 78.190 ;
            RECT 120.040 72.160 121.240 83.020 ;
            RECT 96.270 72.160 97.470 83.020 ;
            RECT 72.500 72.160 73.700 83.020 ;
            RECT 48.730 72.160 49.930 83.020 ;
            RECT 24.960 72.160 26.160 83.020 ;
            RECT 1.190 72.160 2.390 83.020 ;
            RECT 120.040 72.160 121.240 87.850 ;
            RECT 96.270 72.160 97.470 87.850 ;
            RECT 72.500 72.160 73.700 87.850 ;
            RECT 48.730 72.160 49.930 87.850 ;
            RECT 24.960 72.160 26.160 87.850 ;
            RECT 1.190 72.160 2.390 87.850 ;
            RECT 44.850 32.615 46.050 95.870 ;
            RECT 96.210 94.670 97.410 95.870 ;
            RECT 72.500 94.670 73.700 95.870 ;
            RECT 48.700 94.670 49.900 95.870 ;
            RECT 25.100 94.670 26.300 95.870 ;
            RECT 1.400 94.670 2.600 95.870 ;
            RECT 96.210 94.670 97.410 100.700 ;
            RECT 72.500 94.670 73.700 100.700 ;
            RECT 48.700 94.670 49.900 100.700 ;
            RECT 25.100 94.670 26.300 100.700 ;
            RECT 1.400 94.670 2.600 100.700 ;
            RECT 47.915 21.505 49.115 44.875 ;
            RECT 43.350 43.675 44.550 44.875 ;
            RECT 41.610 4.420 42.810 47.130 ;
            RECT 38.550 36.500 40.950 47.730 ;
            RECT 38.550 44.330 40.950 47.730 ;
            RECT 38.550 45.330 40.950 52.560 ;
            RECT 93.530 45.330 95.930 99.955 ;
            RECT 74.020 45.330 76.420 99.955 ;
            RECT 51.700 45.330 54.100 99.955 ;
            RECT 29.890 45.330 32.290 99.955 ;
            RECT 32.575 45.330 34.975 99.955 ;
            RECT 5.905 5.835 8.305 11.490 ;
            RECT 12.280 6.115 14.680 11.490 ;
            RECT 29.115 9.090 31.515 12.990 ;
            RECT 31.815 0.090 34.215 11.490 ;
            RECT 43.085 4.860 45.485 11.490 ;
            RECT 11.165 9.090 13.565 23.350 ;
            RECT 39.735 9.690 40.935 29.535 ;
            RECT 21.710 10.145 22.000 47.150 ;
            RECT 117.360 9.090 119.760 67.785 ;
            RECT 97.800 9.090 100.200 67.785 ;
            RECT 69.840 9.090 72.240 67.785 ;
            RECT 55.880 9.090 58.280 67.785 ;
            RECT 21.920 9.090 24.320 67.785 ;
            RECT 58.565 9.090 60.965 67.785 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 122.430 104.830 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 122.430 104.830 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 122.430 104.830 ;
    END
END tia_core
END LIBRARY

