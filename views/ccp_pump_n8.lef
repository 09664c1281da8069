VERSION 5.8 ; 
MACRO ccp_pump_n8 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 97.840 BY 24.660 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 24.020 0.600 24.500 ; 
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
                RECT 0.000 8.960 0.600 9.280 ; 
        END 
    END UP 
    PIN UPB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 11.960 0.600 12.280 ; 
        END 
    END UPB 
    PIN DN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 8.360 0.600 8.680 ; 
        END 
    END DN 
    PIN DNB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 11.360 0.600 11.680 ; 
        END 
    END DNB 
    PIN CTRL0 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 13.145 10.135 13.515 10.505 ; 
        END 
    END CTRL0 
    PIN CTRL1 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 13.945 9.535 14.315 9.905 ; 
        END 
    END CTRL1 
    PIN CTRL2 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 36.605 10.135 36.975 10.505 ; 
        END 
    END CTRL2 
    PIN CTRL3 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 37.405 9.535 37.775 9.905 ; 
        END 
    END CTRL3 
    PIN CTRL4 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 60.065 10.135 60.435 10.505 ; 
        END 
    END CTRL4 
    PIN CTRL5 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 60.865 9.535 61.235 9.905 ; 
        END 
    END CTRL5 
    PIN CTRL6 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 83.525 10.135 83.895 10.505 ; 
        END 
    END CTRL6 
    PIN CTRL7 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 84.325 9.535 84.695 9.905 ; 
        END 
    END CTRL7 
    PIN PBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 12.560 0.600 12.880 ; 
        END 
    END PBIAS 
    PIN NBIAS 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.000 7.760 0.600 8.080 ; 
        END 
    END NBIAS 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 97.840 24.660 ; 
        LAYER met1 ;
            RECT 0.000 0.000 97.840 24.660 ; 
        LAYER met2 ;
            RECT 0.000 0.000 97.840 24.660 ; 
    END 
END ccp_pump_n8 
END LIBRARY 

