# tia_load written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_load
    CLASS BLOCK  ;
    FOREIGN tia_load 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.810 BY 7.350 ;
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
                RECT 0.890 4.620 4.920 5.420 ;
        END
    END vdd
    PIN vss
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER Metal2 ;
                RECT 0.065 5.660 5.745 6.460 ;
        END
    END vss
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 5.810 7.350 ;
    END
END tia_load
END LIBRARY

