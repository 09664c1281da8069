VERSION 5.8 ; 
MACRO ccp_array_n8 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.200 ;
    SIZE 93.120 BY 22.235 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 0.000 1.000 0.480 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 9.495 1.000 9.975 ; 
        END 
    END VSS 
    PIN UP 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 8.275 1.000 8.595 ; 
        END 
    END UP 
    PIN UPB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 1.440 1.000 1.760 ; 
        END 
    END UPB 
    PIN DN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 8.875 1.000 9.195 ; 
        END 
    END DN 
    PIN DNB 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 0.840 1.000 1.160 ; 
        END 
    END DNB 
    PIN CTRL0 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 5.635 10.275 6.005 10.875 ; 
        END 
    END CTRL0 
    PIN CTRL1 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 17.275 10.275 17.645 10.875 ; 
        END 
    END CTRL1 
    PIN CTRL2 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 28.915 10.275 29.285 10.875 ; 
        END 
    END CTRL2 
    PIN CTRL3 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 40.555 10.275 40.925 10.875 ; 
        END 
    END CTRL3 
    PIN CTRL4 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 52.195 10.275 52.565 10.875 ; 
        END 
    END CTRL4 
    PIN CTRL5 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 63.835 10.275 64.205 10.875 ; 
        END 
    END CTRL5 
    PIN CTRL6 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 75.475 10.275 75.845 10.875 ; 
        END 
    END CTRL6 
    PIN CTRL7 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 87.115 10.275 87.485 10.875 ; 
        END 
    END CTRL7 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.200 93.120 22.035 ; 
        LAYER met1 ;
            RECT 0.000 -0.200 93.120 22.035 ; 
        LAYER met2 ;
            RECT 0.000 -0.200 93.120 22.035 ; 
        LAYER met3 ;
            RECT 0.000 -0.200 93.120 22.035 ; 
        LAYER met4 ;
            RECT 0.000 -0.200 93.120 22.035 ; 
    END 
END ccp_array_n8 
END LIBRARY 

