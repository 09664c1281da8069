VERSION 5.8 ; 
MACRO vco_n8 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 122.845 BY 41.500 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met3 ;
                RECT 121.845 0.000 122.845 41.500 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 0.000 1.000 41.500 ; 
        END 
    END VSS 
    PIN CTRL0 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.085 41.180 3.405 41.500 ; 
        END 
    END CTRL0 
    PIN CTRL1 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 5.075 41.180 5.395 41.500 ; 
        END 
    END CTRL1 
    PIN CTRL2 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 7.065 41.180 7.385 41.500 ; 
        END 
    END CTRL2 
    PIN CTRL3 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 9.055 41.180 9.375 41.500 ; 
        END 
    END CTRL3 
    PIN CTRL4 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 11.045 41.180 11.365 41.500 ; 
        END 
    END CTRL4 
    PIN CTRL5 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 13.035 41.180 13.355 41.500 ; 
        END 
    END CTRL5 
    PIN CTRL6 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 15.025 41.180 15.345 41.500 ; 
        END 
    END CTRL6 
    PIN CTRL7 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 17.015 41.180 17.335 41.500 ; 
        END 
    END CTRL7 
    PIN BAND0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 41.875 0.000 42.375 0.500 ; 
        END 
    END BAND0 
    PIN BAND1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 46.675 0.000 47.175 0.500 ; 
        END 
    END BAND1 
    PIN BAND2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 52.785 0.000 53.285 0.500 ; 
        END 
    END BAND2 
    PIN OUT 
        DIRECTION OUTPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER met3 ;
                RECT 118.150 0.000 118.650 0.500 ; 
        END 
    END OUT 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 122.845 41.500 ; 
        LAYER met1 ;
            RECT 0.000 0.000 122.845 41.500 ; 
        LAYER met2 ;
            RECT 0.000 0.000 122.845 41.500 ; 
        LAYER met3 ;
            RECT 0.000 0.000 122.845 41.500 ; 
        LAYER met4 ;
            RECT 0.000 0.000 122.845 41.500 ; 
    END 
END vco_n8 
END LIBRARY 

