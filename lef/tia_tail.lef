# tia_tail written by morgm tile from build/netlist/tia_core.spice
VERSION 5.8 ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS
MACRO tia_tail
    CLASS BLOCK  ;
    FOREIGN tia_tail 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 23.150 BY 20.890 ;
    SYMMETRY X Y ;
    PIN iref
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 1.100 22.050 1.390 ;
        END
    END iref
    PIN nd
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 12.160 22.050 12.450 ;
        END
    END nd
    PIN t
        DIRECTION INOUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 1.100 4.330 22.050 4.620 ;
        END
    END t
    PIN vdd
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER Metal2 ;
                RECT 0.275 5.330 22.875 6.130 ;
        END
    END vdd
    OBS
        LAYER Metal1 ;
            RECT 0.000 0.000 23.150 20.890 ;
        LAYER Metal2 ;
            RECT 1.100 11.160 22.050 11.450 ;
            RECT 0.275 13.160 22.875 13.960 ;
            RECT 1.100 7.930 22.050 8.220 ;
            RECT 1.100 17.990 22.050 18.280 ;
            RECT 0.275 18.990 22.875 19.790 ;
            RECT 1.100 14.760 22.050 15.050 ;
        LAYER Metal3 ;
            RECT 0.000 0.000 23.150 20.890 ;
    END
END tia_tail
END LIBRARY

