# tia_cnb written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_cnb
    CLASS BLOCK  ;
    FOREIGN tia_cnb 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 98.810 BY 11.060 ;
    SYMMETRY X Y ;
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 1.100 97.710 1.900 ;
        END
    END iref
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.275 4.840 98.535 5.130 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 98.810 11.060 ;
        LAYER Metal2 ;
            RECT 0.275 9.670 98.535 9.960 ;
            RECT 1.100 5.930 97.710 6.730 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 98.810 11.060 ;
    END
END tia_cnb
END LIBRARY

