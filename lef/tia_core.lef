# tia_core written by morgm core from layout/floorplan.toml and build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_core
    CLASS BLOCK  ;
    FOREIGN tia_core 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 122.430 BY 103.330 ;
    SYMMETRY X Y ;
    PIN in
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 9.380 5.785 10.080 12.460 ;
        END
    END in
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal3 ;
                RECT 50.200 19.505 51.400 94.370 ;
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
                RECT 51.750 16.275 52.950 71.860 ;
        END
    END vb
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal3 ;
                RECT 40.310 16.250 42.710 41.730 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal3 ;
                RECT 25.960 13.510 28.360 22.350 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 122.430 103.330 ;
        LAYER Metal2 ;
            RECT 0.000 0.000 122.430 103.330 ;
        LAYER Metal3 ;
            RECT 19.320 11.920 19.700 12.300 ;
            RECT 19.320 1.000 19.700 1.380 ;
            RECT 3.600 30.470 4.500 31.370 ;
            RECT 1.800 30.470 2.700 31.370 ;
            RECT 0.000 57.410 0.900 58.310 ;
            RECT 21.960 37.200 23.160 55.810 ;
            RECT 24.160 42.070 25.360 48.940 ;
            RECT 1.900 36.300 20.260 36.590 ;
            RECT 0.100 33.070 20.260 33.360 ;
            RECT 3.700 38.940 20.260 39.230 ;
            RECT 3.700 44.810 20.260 45.100 ;
            RECT 1.900 53.910 20.260 54.200 ;
            RECT 0.100 50.680 20.260 50.970 ;
            RECT 29.350 31.570 29.640 45.520 ;
            RECT 28.750 34.800 29.040 48.750 ;
            RECT 1.180 61.455 1.470 85.895 ;
            RECT 1.390 93.625 1.680 98.745 ;
            RECT 19.160 11.760 19.860 12.460 ;
            RECT 7.280 11.760 7.980 17.015 ;
            RECT 5.190 19.545 5.890 20.245 ;
            RECT 31.920 18.355 32.620 20.245 ;
            RECT 3.700 19.545 4.400 31.270 ;
            RECT 19.160 0.840 19.860 2.385 ;
            RECT 28.940 1.685 29.640 2.895 ;
            RECT 42.410 0.685 43.110 2.385 ;
            RECT 1.900 1.685 2.600 31.270 ;
            RECT 21.960 45.905 23.160 47.105 ;
            RECT 54.030 34.345 55.230 47.105 ;
            RECT 30.660 34.345 31.860 47.105 ;
            RECT 0.310 57.715 0.600 71.405 ;
            RECT 120.040 61.000 121.240 71.860 ;
            RECT 96.270 61.000 97.470 71.860 ;
            RECT 72.500 61.000 73.700 71.860 ;
            RECT 48.730 61.000 49.930 71.860 ;
            RECT 24.960 61.000 26.160 71.860 ;
            RECT 1.190 61.000 2.390 71.860 ;
            RECT 120.040 65.830 121.240 71.860 ;
            RECT 96.270 65.830 97.470 71.860 ;
            RECT 72.500 65.830 73.700 71.860 ;
            RECT 48.730 65.830 49.930 71.860 ;
            RECT 24.960 65.830 26.160 71.860 ;
            RECT 1.190 65.830 2.390 71.860 ;
            RECT 120.040 70.660 121.240 71.860 ;
            RECT 96.270 70.660 97.470 71.860 ;
            RECT 72.500 70.660 73.700 71.860 ;
            RECT 48.730 70.660 49.930 71.860 ;
            RECT 24.960 70.660 26.160 71.860 ;
            RECT 1.190 70.660 2.390 71.860 ;
            RECT 120.040 70.660 121.240 76.690 ;
            RECT 96.270 70.660 97.470 76.690 ;
            RECT 72.500 70.660 73.700 76.690 ;
            RECT 48.730 70.660 49.930 76.690 ;
            RECT 24.960 70.660 26.160 76.690 ;
            RECT 1.190 70.660 2.390 76.690 ;
            RECT 120.040 70.660 121.240 81.520 ;
            RECT 96.270 70.660 97.470 81.520 ;
            RECT 72.500 70.660 73.700 81.520 ;
            RECT 48.730 70.660 49.930 81.520 ;
            RECT 24.960 70.660 26.160 81.520 ;
            RECT 1.190 70.660 2.390 81.520 ;
            RECT 120.040 70.660 121.240 86.350 ;
            RECT 96.270 70.660 97.470 86.350 ;
            RECT 72.500 70.660 73.700 86.350 ;
            RECT 48.730 70.660 49.930 86.350 ;
            RECT 24.960 70.660 26.160 86.350 ;
            RECT 1.190 70.660 2.390 86.350 ;
            RECT 50.230 31.115 51.430 94.370 ;
            RECT 32.860 31.115 34.060 94.370 ;
            RECT 96.210 93.170 97.410 94.370 ;
            RECT 72.500 93.170 73.700 94.370 ;
            RECT 48.700 93.170 49.900 94.370 ;
            RECT 25.100 93.170 26.300 94.370 ;
            RECT 1.400 93.170 2.600 94.370 ;
            RECT 96.210 93.170 97.410 99.200 ;
            RECT 72.500 93.170 73.700 99.200 ;
            RECT 48.700 93.170 49.900 99.200 ;
            RECT 25.100 93.170 26.300 99.200 ;
            RECT 1.400 93.170 2.600 99.200 ;
            RECT 46.475 20.505 47.675 43.375 ;
            RECT 48.730 42.175 49.930 43.375 ;
            RECT 34.360 42.175 35.560 43.375 ;
            RECT 42.410 3.820 44.810 41.730 ;
            RECT 43.750 35.000 46.150 41.730 ;
            RECT 34.335 35.000 36.735 41.730 ;
            RECT 43.750 39.330 46.150 45.230 ;
            RECT 35.835 39.330 38.235 45.230 ;
            RECT 43.750 39.330 46.150 51.060 ;
            RECT 35.835 39.330 38.235 51.060 ;
            RECT 93.530 39.330 95.930 98.455 ;
            RECT 74.020 39.330 76.420 98.455 ;
            RECT 43.800 39.330 46.200 98.455 ;
            RECT 35.890 39.330 38.290 98.455 ;
            RECT 38.575 39.330 40.975 98.455 ;
            RECT 5.005 6.535 6.205 15.310 ;
            RECT 12.280 5.615 14.680 15.910 ;
            RECT 28.115 11.010 30.515 15.910 ;
            RECT 30.815 0.090 33.215 15.910 ;
            RECT 45.085 5.460 46.285 15.310 ;
            RECT 9.065 13.510 11.465 22.350 ;
            RECT 33.695 13.510 36.095 28.635 ;
            RECT 24.160 14.110 25.360 46.105 ;
            RECT 117.360 13.510 119.760 66.285 ;
            RECT 97.800 13.510 100.200 66.285 ;
            RECT 69.840 13.510 72.240 66.285 ;
            RECT 56.280 13.510 58.680 66.285 ;
            RECT 59.020 13.510 61.420 66.285 ;
            RECT 61.765 13.510 64.165 66.285 ;
        LAYER Metal4 ;
            RECT 0.000 0.000 122.430 103.330 ;
        LAYER Metal5 ;
            RECT 0.000 0.000 122.430 103.330 ;
        LAYER TopMetal1 ;
            RECT 0.000 0.000 122.430 103.330 ;
    END
END tia_core
END LIBRARY

