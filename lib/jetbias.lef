VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
SITE JbSite
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.480 BY 4.620 ;
END JbSite
MACRO jb_inv_x1
    CLASS CORE  ;
    FOREIGN jb_inv_x1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.440 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.590 2.095 0.750 2.745 ; 
        END 
    END A 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 1.440 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 1.440 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 1.440 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 1.440 0.150 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.930 0.865 1.090 2.695 ; 
                RECT 0.930 2.535 1.090 4.085 ; 
        END 
    END Y 
END jb_inv_x1 
MACRO jb_inv_x2
    CLASS CORE  ;
    FOREIGN jb_inv_x2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.400 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.590 1.705 0.750 2.355 ; 
        END 
    END A 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 2.400 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 2.400 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 2.400 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 2.400 0.150 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.250 0.865 0.410 2.695 ; 
                RECT 0.250 2.535 0.410 4.085 ; 
                RECT 0.250 2.535 1.770 2.695 ; 
                RECT 1.610 0.865 1.770 2.695 ; 
                RECT 1.610 2.535 1.770 4.085 ; 
        END 
    END Y 
END jb_inv_x2 
MACRO jb_inv_x4
    CLASS CORE  ;
    FOREIGN jb_inv_x4 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.840 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.590 2.095 0.750 2.745 ; 
        END 
    END A 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 3.840 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 3.840 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 3.840 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 3.840 0.150 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.930 0.865 1.090 2.695 ; 
                RECT 0.930 2.535 1.090 4.085 ; 
                RECT 0.930 2.535 2.450 2.695 ; 
                RECT 2.290 0.865 2.450 2.695 ; 
                RECT 2.290 2.535 2.450 4.085 ; 
        END 
    END Y 
END jb_inv_x4 
MACRO jb_buf_x2
    CLASS CORE  ;
    FOREIGN jb_buf_x2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.880 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.590 1.705 0.750 2.355 ; 
        END 
    END A 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 2.880 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 2.880 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 2.880 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 2.880 0.150 ; 
        END 
    END VSS 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.610 0.865 1.770 2.695 ; 
                RECT 1.610 2.535 1.770 4.085 ; 
        END 
    END X 
    OBS 
        LAYER Metal1 ;
            RECT 0.250 0.865 0.410 2.695 ; 
            RECT 0.250 2.535 0.410 4.085 ; 
            RECT 0.250 2.535 1.430 2.695 ; 
            RECT 1.270 2.485 1.430 2.745 ; 
    END 
END jb_buf_x2 
MACRO jb_buf_x8
    CLASS CORE  ;
    FOREIGN jb_buf_x8 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.680 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.030 1.705 6.190 2.355 ; 
        END 
    END A 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 7.680 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 7.680 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 7.680 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 7.680 0.150 ; 
        END 
    END VSS 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.930 0.865 1.090 2.695 ; 
                RECT 0.930 2.535 1.090 4.085 ; 
                RECT 0.930 2.535 5.170 2.695 ; 
                RECT 2.290 0.865 2.450 2.695 ; 
                RECT 2.290 2.535 2.450 4.085 ; 
                RECT 3.650 0.865 3.810 2.695 ; 
                RECT 3.650 2.535 3.810 4.085 ; 
                RECT 5.010 0.865 5.170 2.695 ; 
                RECT 5.010 2.535 5.170 4.085 ; 
        END 
    END X 
    OBS 
        LAYER Metal1 ;
            RECT 5.350 2.485 5.510 2.745 ; 
            RECT 5.350 2.535 6.530 2.695 ; 
            RECT 6.370 0.865 6.530 2.695 ; 
            RECT 6.370 2.535 6.530 4.085 ; 
    END 
END jb_buf_x8 
MACRO jb_tiehi
    CLASS CORE TIEHIGH ;
    FOREIGN jb_tiehi 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.440 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN HI 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.930 2.535 1.090 4.045 ; 
        END 
    END HI 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 1.440 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 1.440 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 1.440 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 1.440 0.150 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.590 1.705 0.750 1.965 ; 
            RECT 0.590 1.755 1.090 1.915 ; 
            RECT 0.930 0.935 1.090 1.915 ; 
    END 
END jb_tiehi 
MACRO jb_tielo
    CLASS CORE TIELOW ;
    FOREIGN jb_tielo 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.440 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN LO 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.930 0.935 1.090 1.915 ; 
        END 
    END LO 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 1.440 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 1.440 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 1.440 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 1.440 0.150 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.590 2.485 0.750 2.745 ; 
            RECT 0.590 2.535 1.090 2.695 ; 
            RECT 0.930 2.535 1.090 4.045 ; 
    END 
END jb_tielo 
MACRO jb_tap
    CLASS CORE WELLTAP ;
    FOREIGN jb_tap 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.960 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN VBN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 0.960 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 0.960 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 0.960 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 0.960 0.150 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.375 0.275 0.585 4.345 ; 
    END 
END jb_tap 
MACRO jb_endcap
    CLASS ENDCAP PRE ;
    FOREIGN jb_endcap 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.440 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 1.440 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 1.440 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 1.440 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 1.440 0.150 ; 
        END 
    END VSS 
END jb_endcap 
MACRO jb_fill_x1
    CLASS CORE SPACER ;
    FOREIGN jb_fill_x1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.480 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 0.480 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 0.480 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 0.480 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 0.480 0.150 ; 
        END 
    END VSS 
END jb_fill_x1 
MACRO jb_fill_x2
    CLASS CORE SPACER ;
    FOREIGN jb_fill_x2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 0.960 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 0.960 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 0.960 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 0.960 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 0.960 0.150 ; 
        END 
    END VSS 
END jb_fill_x2 
MACRO jb_fill_x4
    CLASS CORE SPACER ;
    FOREIGN jb_fill_x4 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.920 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 1.920 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 1.920 4.770 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 1.920 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 1.920 0.150 ; 
        END 
    END VSS 
END jb_fill_x4 
END LIBRARY 

