# tia_cnb written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_cnb
    CLASS BLOCK  ;
    FOREIGN tia_cnb 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 98.810 BY 12.040 ;
    SYMMETRY X Y ;
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 2.100 97.710 2.390 ;
        END
    END iref
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.275 5.330 98.535 5.620 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 98.810 12.040 ;
        LAYER Metal2 ;
            RECT 0.275 1.100 98.535 1.390 ;
            RECT 0.275 10.650 98.535 10.940 ;
            RECT 1.100 7.420 97.710 7.710 ;
            RECT 0.275 6.420 98.535 6.710 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 98.810 12.040 ;
    END
END tia_cnb
END LIBRARY

