# tia_tail written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_tail
    CLASS BLOCK  ;
    FOREIGN tia_tail 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 91.070 BY 8.720 ;
    SYMMETRY X Y ;
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 2.100 89.970 2.390 ;
        END
    END iref
    PIN nd
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 6.330 89.970 6.620 ;
        END
    END nd
    PIN t
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 5.330 89.970 5.620 ;
        END
    END t
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.275 7.330 90.795 7.620 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 91.070 8.720 ;
        LAYER Metal2 ;
            RECT 0.275 1.100 90.795 1.390 ;
    END
END tia_tail
END LIBRARY

