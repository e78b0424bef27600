# tia_load written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_load
    CLASS BLOCK  ;
    FOREIGN tia_load 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.810 BY 7.300 ;
    SYMMETRY X Y ;
    PIN out
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.890 1.890 4.920 2.180 ;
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
                RECT 0.065 6.120 5.745 6.410 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 5.810 7.300 ;
        LAYER Metal2 ;
            RECT 0.065 0.890 5.745 1.180 ;
    END
END tia_load
END LIBRARY

