VERSION 5.8 ; 
MACRO ccp_array_n4 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 46.560 BY 22.235 ;
    PIN VDD 
        DIRECTION INOUT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 0.200 1.000 0.680 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 9.695 1.000 10.175 ; 
        END 
    END VSS 
    PIN UP 
        DIRECTION INPUT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 8.475 1.000 8.795 ; 
        END 
    END UP 
    PIN UPB 
        DIRECTION INPUT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 1.640 1.000 1.960 ; 
        END 
    END UPB 
    PIN DN 
        DIRECTION INPUT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 9.075 1.000 9.395 ; 
        END 
    END DN 
    PIN DNB 
        DIRECTION INPUT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 1.040 1.000 1.360 ; 
        END 
    END DNB 
    PIN CTRL0 
        DIRECTION OUTPUT ; 
        PORT 
            LAYER met2 ;
                RECT 5.635 10.475 6.005 11.075 ; 
        END 
    END CTRL0 
    PIN CTRL1 
        DIRECTION OUTPUT ; 
        PORT 
            LAYER met2 ;
                RECT 17.275 10.475 17.645 11.075 ; 
        END 
    END CTRL1 
    PIN CTRL2 
        DIRECTION OUTPUT ; 
        PORT 
            LAYER met2 ;
                RECT 28.915 10.475 29.285 11.075 ; 
        END 
    END CTRL2 
    PIN CTRL3 
        DIRECTION OUTPUT ; 
        PORT 
            LAYER met2 ;
                RECT 40.555 10.475 40.925 11.075 ; 
        END 
    END CTRL3 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 46.560 22.235 ; 
        LAYER met1 ;
            RECT 0.000 0.000 46.560 22.235 ; 
        LAYER met2 ;
            RECT 0.000 0.000 46.560 22.235 ; 
        LAYER met3 ;
            RECT 0.000 0.000 46.560 22.235 ; 
        LAYER met4 ;
            RECT 0.000 0.000 46.560 22.235 ; 
    END 
END ccp_array_n4 
END LIBRARY 

