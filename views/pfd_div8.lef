VERSION 5.8 ; 
MACRO pfd_div8 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 71.300 BY 6.620 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.720 0.460 3.200 ; 
                RECT 70.840 2.720 71.300 3.200 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 0.000 0.460 0.480 ; 
                RECT 70.840 0.000 71.300 0.480 ; 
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
                RECT 70.840 3.340 71.300 3.660 ; 
        END 
    END FB 
    PIN UP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 70.840 3.800 71.300 4.120 ; 
        END 
    END UP 
    PIN UPB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 70.840 5.180 71.300 5.500 ; 
        END 
    END UPB 
    PIN DN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 70.840 6.100 71.300 6.420 ; 
        END 
    END DN 
    PIN DNB 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met1 ;
                RECT 70.840 4.720 71.300 5.040 ; 
        END 
    END DNB 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 71.300 6.620 ; 
        LAYER met1 ;
            RECT 0.000 0.000 71.300 6.620 ; 
        LAYER met2 ;
            RECT 0.000 0.000 71.300 6.620 ; 
    END 
END pfd_div8 
END LIBRARY 

