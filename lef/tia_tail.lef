# tia_tail written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_tail
    CLASS BLOCK  ;
    FOREIGN tia_tail 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 29.270 BY 20.890 ;
    SYMMETRY X Y ;
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 1.100 28.170 1.390 ;
        END
    END iref
    PIN nd
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 12.160 28.170 12.450 ;
        END
    END nd
    PIN t
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 4.330 28.170 4.620 ;
        END
    END t
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.275 5.330 28.995 6.130 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 29.270 20.890 ;
        LAYER Metal2 ;
            RECT 1.100 11.160 28.170 11.450 ;
            RECT 0.275 13.160 28.995 13.960 ;
            RECT 1.100 7.930 28.170 8.220 ;
            RECT 1.100 17.990 28.170 18.280 ;
            RECT 0.275 18.990 28.995 19.790 ;
            RECT 1.100 14.760 28.170 15.050 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 29.270 20.890 ;
    END
END tia_tail
END LIBRARY

