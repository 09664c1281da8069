VERSION 5.8 ; 
MACRO ccp_pump_n8 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 339.170 BY 30.125 ;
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
                RECT 0.000 25.340 0.600 25.660 ; 
        END 
    END UP 
    PIN UPB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 25.940 0.600 26.260 ; 
        END 
    END UPB 
    PIN DN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 26.540 0.600 26.860 ; 
        END 
    END DN 
    PIN DNB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 27.140 0.600 27.460 ; 
        END 
    END DNB 
    PIN TRIM0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 16.315 0.485 16.685 ; 
        END 
    END TRIM0 
    PIN TRIM1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 24.115 0.485 24.485 ; 
        END 
    END TRIM1 
    PIN TRIM2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 19.315 0.485 19.685 ; 
        END 
    END TRIM2 
    PIN TRIM3 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 17.115 0.485 17.485 ; 
        END 
    END TRIM3 
    PIN CTRL0 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 85.655 14.035 86.025 14.405 ; 
        END 
    END CTRL0 
    PIN CTRL1 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 110.030 13.435 110.400 13.805 ; 
        END 
    END CTRL1 
    PIN CTRL2 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 153.025 14.035 153.395 14.405 ; 
        END 
    END CTRL2 
    PIN CTRL3 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 177.400 13.435 177.770 13.805 ; 
        END 
    END CTRL3 
    PIN CTRL4 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 220.395 14.035 220.765 14.405 ; 
        END 
    END CTRL4 
    PIN CTRL5 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 244.770 13.435 245.140 13.805 ; 
        END 
    END CTRL5 
    PIN CTRL6 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 287.765 14.035 288.135 14.405 ; 
        END 
    END CTRL6 
    PIN CTRL7 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 312.140 13.435 312.510 13.805 ; 
        END 
    END CTRL7 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 339.170 30.125 ; 
        LAYER met1 ;
            RECT 0.000 0.000 339.170 30.125 ; 
        LAYER met2 ;
            RECT 0.000 0.000 339.170 30.125 ; 
        LAYER met3 ;
            RECT 0.000 0.000 339.170 30.125 ; 
        LAYER met4 ;
            RECT 0.000 0.000 339.170 30.125 ; 
    END 
END ccp_pump_n8 
END LIBRARY 

