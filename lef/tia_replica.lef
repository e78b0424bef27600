# tia_replica written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_replica
    CLASS BLOCK  ;
    FOREIGN tia_replica 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 9.620 BY 6.720 ;
    SYMMETRY X Y ;
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 4.330 8.520 4.620 ;
        END
    END iref
    PIN nd
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.275 5.330 9.345 5.620 ;
        END
    END nd
    PIN vb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 1.100 8.520 1.390 ;
        END
    END vb
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 9.620 6.720 ;
    END
END tia_replica
END LIBRARY

