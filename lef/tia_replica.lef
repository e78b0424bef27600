# tia_replica written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_replica
    CLASS BLOCK  ;
    FOREIGN tia_replica 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 11.150 BY 7.720 ;
    SYMMETRY X Y ;
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 5.330 10.050 5.620 ;
        END
    END iref
    PIN nd
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 0.275 6.330 10.875 6.620 ;
        END
    END nd
    PIN vb
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 2.100 10.050 2.390 ;
        END
    END vb
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 11.150 7.720 ;
        LAYER Metal2 ;
            RECT 0.275 1.100 10.875 1.390 ;
    END
END tia_replica
END LIBRARY

