VERSION 5.8 ; 
MACRO vco_n8 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 73.645 BY 42.150 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 72.645 0.000 73.645 42.150 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 0.000 1.000 42.150 ; 
        END 
    END VSS 
    PIN CTRL0 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.085 41.830 3.405 42.150 ; 
        END 
    END CTRL0 
    PIN CTRL1 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 5.075 41.830 5.395 42.150 ; 
        END 
    END CTRL1 
    PIN CTRL2 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 7.065 41.830 7.385 42.150 ; 
        END 
    END CTRL2 
    PIN CTRL3 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 9.055 41.830 9.375 42.150 ; 
        END 
    END CTRL3 
    PIN CTRL4 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 11.045 41.830 11.365 42.150 ; 
        END 
    END CTRL4 
    PIN CTRL5 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 13.035 41.830 13.355 42.150 ; 
        END 
    END CTRL5 
    PIN CTRL6 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 15.025 41.830 15.345 42.150 ; 
        END 
    END CTRL6 
    PIN CTRL7 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 17.015 41.830 17.335 42.150 ; 
        END 
    END CTRL7 
    PIN BAND0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 44.495 0.000 44.995 0.500 ; 
        END 
    END BAND0 
    PIN BAND1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 49.295 0.000 49.795 0.500 ; 
        END 
    END BAND1 
    PIN BAND2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 55.405 0.000 55.905 0.500 ; 
        END 
    END BAND2 
    PIN OUT 
        DIRECTION OUTPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER met3 ;
                RECT 58.920 0.000 59.420 0.500 ; 
        END 
    END OUT 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 73.645 42.150 ; 
        LAYER met1 ;
            RECT 0.000 0.000 73.645 42.150 ; 
        LAYER met2 ;
            RECT 0.000 0.000 73.645 42.150 ; 
        LAYER met3 ;
            RECT 0.000 0.000 73.645 42.150 ; 
        LAYER met4 ;
            RECT 0.000 0.000 73.645 42.150 ; 
    END 
END vco_n8 
END LIBRARY 

