VERSION 5.8 ; 
MACRO pfd_div8 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 67.160 BY 6.620 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.720 0.460 3.200 ; 
                RECT 66.700 2.720 67.160 3.200 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 0.000 0.460 0.480 ; 
                RECT 66.700 0.000 67.160 0.480 ; 
        END 
    END VSS 
    PIN REF 
        DIRECTION INPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 3.800 0.460 4.120 ; 
        END 
    END REF 
    PIN CKV 
        DIRECTION INPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 3.340 0.460 3.660 ; 
        END 
    END CKV 
    PIN FB 
        DIRECTION OUTPUT ; 
        USE CLOCK ; 
        PORT 
            LAYER met1 ;
                RECT 66.700 3.340 67.160 3.660 ; 
        END 
    END FB 
    PIN UP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 66.700 3.800 67.160 4.120 ; 
        END 
    END UP 
    PIN UPB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 66.700 5.180 67.160 5.500 ; 
        END 
    END UPB 
    PIN DN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 66.700 6.100 67.160 6.420 ; 
        END 
    END DN 
    PIN DNB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 66.700 4.720 67.160 5.040 ; 
        END 
    END DNB 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 67.160 6.620 ; 
        LAYER met1 ;
            RECT 0.000 0.000 67.160 6.620 ; 
        LAYER met2 ;
            RECT 0.000 0.000 67.160 6.620 ; 
    END 
END pfd_div8 
END LIBRARY 

