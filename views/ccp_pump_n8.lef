VERSION 5.8 ; 
MACRO ccp_pump_n8 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 158.870 BY 28.460 ;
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
                RECT 0.000 15.515 0.485 15.885 ; 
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
                RECT 85.515 14.035 85.885 14.405 ; 
        END 
    END CTRL0 
    PIN CTRL1 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 86.315 13.435 86.685 13.805 ; 
        END 
    END CTRL1 
    PIN CTRL2 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 105.735 14.035 106.105 14.405 ; 
        END 
    END CTRL2 
    PIN CTRL3 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 106.535 13.435 106.905 13.805 ; 
        END 
    END CTRL3 
    PIN CTRL4 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 125.955 14.035 126.325 14.405 ; 
        END 
    END CTRL4 
    PIN CTRL5 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 126.755 13.435 127.125 13.805 ; 
        END 
    END CTRL5 
    PIN CTRL6 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 146.175 14.035 146.545 14.405 ; 
        END 
    END CTRL6 
    PIN CTRL7 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 146.975 13.435 147.345 13.805 ; 
        END 
    END CTRL7 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 158.870 28.460 ; 
        LAYER met1 ;
            RECT 0.000 0.000 158.870 28.460 ; 
        LAYER met2 ;
            RECT 0.000 0.000 158.870 28.460 ; 
        LAYER met3 ;
            RECT 0.000 0.000 69.490 25.240 ; 
        LAYER met4 ;
            RECT 0.000 0.000 69.490 25.240 ; 
    END 
END ccp_pump_n8 
END LIBRARY 

