# tia_load written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_load
    CLASS BLOCK  ;
    FOREIGN tia_load 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.810 BY 6.800 ;
    SYMMETRY X Y ;
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 0.890 4.920 1.180 ;
        END
    END out
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 5.620 4.920 5.910 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 5.120 5.745 5.410 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 5.810 6.800 ;
        LAYER Metal2 ;
            RECT 0.065 1.390 5.745 1.680 ;
    END
END tia_load
END LIBRARY

