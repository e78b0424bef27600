# tia_tail written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_tail
    CLASS BLOCK  ;
    FOREIGN tia_tail 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 91.070 BY 7.220 ;
    SYMMETRY X Y ;
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 1.100 89.970 1.390 ;
        END
    END iref
    PIN nd
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 5.830 89.970 6.120 ;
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
                RECT 0.275 4.830 90.795 5.120 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 91.070 7.220 ;
        LAYER Metal2 ;
            RECT 0.275 1.600 90.795 1.890 ;
    END
END tia_tail
END LIBRARY

