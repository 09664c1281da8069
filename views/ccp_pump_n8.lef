VERSION 5.8 ; 
MACRO ccp_pump_n8 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 84.880 BY 28.460 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 27.820 0.600 28.300 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 0.160 0.600 0.640 ; 
        END 
    END VSS 
    PIN UP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 12.860 0.600 13.180 ; 
        END 
    END UP 
    PIN UPB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 15.860 0.600 16.180 ; 
        END 
    END UPB 
    PIN DN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 12.260 0.600 12.580 ; 
        END 
    END DN 
    PIN DNB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 15.260 0.600 15.580 ; 
        END 
    END DNB 
    PIN CTRL0 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 11.525 14.035 11.895 14.405 ; 
        END 
    END CTRL0 
    PIN CTRL1 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 12.325 13.435 12.695 13.805 ; 
        END 
    END CTRL1 
    PIN CTRL2 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 31.745 14.035 32.115 14.405 ; 
        END 
    END CTRL2 
    PIN CTRL3 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 32.545 13.435 32.915 13.805 ; 
        END 
    END CTRL3 
    PIN CTRL4 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 51.965 14.035 52.335 14.405 ; 
        END 
    END CTRL4 
    PIN CTRL5 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 52.765 13.435 53.135 13.805 ; 
        END 
    END CTRL5 
    PIN CTRL6 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 72.185 14.035 72.555 14.405 ; 
        END 
    END CTRL6 
    PIN CTRL7 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 72.985 13.435 73.355 13.805 ; 
        END 
    END CTRL7 
    PIN PBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 16.460 0.600 16.780 ; 
        END 
    END PBIAS 
    PIN NBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 11.660 0.600 11.980 ; 
        END 
    END NBIAS 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 84.880 28.460 ; 
        LAYER met1 ;
            RECT 0.000 0.000 84.880 28.460 ; 
        LAYER met2 ;
            RECT 0.000 0.000 84.880 28.460 ; 
    END 
END ccp_pump_n8 
END LIBRARY 

