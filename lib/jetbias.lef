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
                RECT 0.590 2.115 0.750 2.785 ; 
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
                RECT 0.250 3.145 0.410 4.620 ; 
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
                RECT 0.250 0.000 0.410 1.465 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.930 1.360 1.090 2.735 ; 
                RECT 0.930 2.575 1.090 3.260 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.930 0.865 1.090 1.360 ; 
            RECT 0.930 3.260 1.090 4.085 ; 
    END 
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
                RECT 0.590 2.115 0.750 2.785 ; 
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
                RECT 0.250 3.145 0.410 4.620 ; 
                RECT 1.610 3.145 1.770 4.620 ; 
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
                RECT 0.250 0.000 0.410 1.465 ; 
                RECT 1.610 0.000 1.770 1.465 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.930 1.360 1.090 2.735 ; 
                RECT 0.930 2.575 1.090 3.260 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.930 0.865 1.090 1.360 ; 
            RECT 0.930 3.260 1.090 4.085 ; 
    END 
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
                RECT 0.590 1.705 0.750 2.375 ; 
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
                RECT 0.930 3.145 1.090 4.620 ; 
                RECT 2.290 3.145 2.450 4.620 ; 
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
                RECT 0.930 0.000 1.090 1.465 ; 
                RECT 2.290 0.000 2.450 1.465 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.250 1.360 0.410 2.735 ; 
                RECT 0.250 2.575 0.410 3.260 ; 
                RECT 0.250 2.575 3.130 2.735 ; 
                RECT 1.610 1.360 1.770 2.735 ; 
                RECT 1.610 2.575 1.770 3.260 ; 
                RECT 2.970 1.360 3.130 2.735 ; 
                RECT 2.970 2.575 3.130 3.260 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.250 0.865 0.410 1.360 ; 
            RECT 0.250 3.260 0.410 4.085 ; 
            RECT 1.610 0.865 1.770 1.360 ; 
            RECT 1.610 3.260 1.770 4.085 ; 
            RECT 2.970 0.865 3.130 1.360 ; 
            RECT 2.970 3.260 3.130 4.085 ; 
    END 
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
                RECT 1.950 1.705 2.110 2.375 ; 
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
                RECT 0.250 3.145 0.410 4.620 ; 
                RECT 1.610 3.145 1.770 4.620 ; 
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
                RECT 0.250 0.000 0.410 1.465 ; 
                RECT 1.610 0.000 1.770 1.465 ; 
        END 
    END VSS 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.930 1.360 1.090 2.735 ; 
                RECT 0.930 2.575 1.090 3.260 ; 
        END 
    END X 
    OBS 
        LAYER Metal1 ;
            RECT 0.930 0.865 1.090 1.360 ; 
            RECT 0.930 3.260 1.090 4.085 ; 
            RECT 1.270 2.525 1.430 2.785 ; 
            RECT 1.270 2.575 2.450 2.735 ; 
            RECT 2.290 0.865 2.450 2.735 ; 
            RECT 2.290 2.575 2.450 4.085 ; 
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
                RECT 0.590 2.115 0.750 2.785 ; 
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
                RECT 0.250 3.145 0.410 4.620 ; 
                RECT 1.610 3.145 1.770 4.620 ; 
                RECT 2.970 3.145 3.130 4.620 ; 
                RECT 4.330 3.145 4.490 4.620 ; 
                RECT 5.690 3.145 5.850 4.620 ; 
                RECT 7.050 3.145 7.210 4.620 ; 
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
                RECT 0.250 0.000 0.410 1.465 ; 
                RECT 1.610 0.000 1.770 1.465 ; 
                RECT 2.970 0.000 3.130 1.465 ; 
                RECT 4.330 0.000 4.490 1.465 ; 
                RECT 5.690 0.000 5.850 1.465 ; 
                RECT 7.050 0.000 7.210 1.465 ; 
        END 
    END VSS 
    PIN X 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.290 1.360 2.450 2.735 ; 
                RECT 2.290 2.575 2.450 3.260 ; 
                RECT 2.290 2.575 6.530 2.735 ; 
                RECT 3.650 1.360 3.810 2.735 ; 
                RECT 3.650 2.575 3.810 3.260 ; 
                RECT 5.010 1.360 5.170 2.735 ; 
                RECT 5.010 2.575 5.170 3.260 ; 
                RECT 6.370 1.360 6.530 2.735 ; 
                RECT 6.370 2.575 6.530 3.260 ; 
        END 
    END X 
    OBS 
        LAYER Metal1 ;
            RECT 0.930 0.865 1.090 2.735 ; 
            RECT 0.930 2.575 1.090 4.085 ; 
            RECT 0.930 2.575 2.110 2.735 ; 
            RECT 1.950 2.525 2.110 2.785 ; 
            RECT 2.290 0.865 2.450 1.360 ; 
            RECT 2.290 3.260 2.450 4.085 ; 
            RECT 3.650 0.865 3.810 1.360 ; 
            RECT 3.650 3.260 3.810 4.085 ; 
            RECT 5.010 0.865 5.170 1.360 ; 
            RECT 5.010 3.260 5.170 4.085 ; 
            RECT 6.370 0.865 6.530 1.360 ; 
            RECT 6.370 3.260 6.530 4.085 ; 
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
                RECT 0.930 2.575 1.090 3.260 ; 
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
                RECT 0.250 3.785 0.410 4.620 ; 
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
                RECT 0.250 0.000 0.410 1.195 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.590 1.705 0.750 1.965 ; 
            RECT 0.590 1.755 1.090 1.915 ; 
            RECT 0.930 0.935 1.090 1.915 ; 
            RECT 0.930 3.260 1.090 4.045 ; 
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
                RECT 0.930 1.360 1.090 1.915 ; 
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
                RECT 0.250 3.785 0.410 4.620 ; 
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
                RECT 0.250 0.000 0.410 1.195 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.590 2.525 0.750 2.785 ; 
            RECT 0.590 2.575 1.090 2.735 ; 
            RECT 0.930 0.935 1.090 1.360 ; 
            RECT 0.930 2.575 1.090 4.045 ; 
    END 
END jb_tielo 
MACRO jb_aoi21_x1
    CLASS CORE  ;
    FOREIGN jb_aoi21_x1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.360 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.465 1.705 1.625 2.375 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.275 1.705 2.435 2.375 ; 
        END 
    END A2 
    PIN B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.655 2.115 0.815 2.785 ; 
        END 
    END B 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 3.360 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 3.360 4.770 ; 
                RECT 1.870 3.145 2.030 4.620 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 3.360 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 3.360 0.150 ; 
                RECT 0.250 0.000 0.410 1.465 ; 
                RECT 2.680 0.000 2.840 1.465 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.250 1.755 0.410 3.260 ; 
                RECT 0.250 1.755 1.220 1.915 ; 
                RECT 1.060 1.360 1.220 1.915 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.250 3.260 0.410 4.085 ; 
            RECT 1.060 0.865 1.220 1.360 ; 
            RECT 1.060 2.575 1.220 4.085 ; 
            RECT 1.060 2.575 2.840 2.735 ; 
            RECT 2.680 2.575 2.840 4.085 ; 
    END 
END jb_aoi21_x1 
MACRO jb_etspc_n
    CLASS CORE  ;
    FOREIGN jb_etspc_n 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.400 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN CK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.590 2.115 0.750 2.785 ; 
        END 
    END CK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.270 1.705 1.430 2.375 ; 
        END 
    END D 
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
                RECT 0.930 3.785 1.090 4.620 ; 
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
                RECT 0.250 0.000 0.410 1.515 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.930 1.360 1.090 2.735 ; 
                RECT 0.930 2.575 1.770 2.735 ; 
                RECT 1.610 2.575 1.770 3.260 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.930 0.915 1.090 1.360 ; 
            RECT 1.610 3.260 1.770 4.045 ; 
    END 
END jb_etspc_n 
MACRO jb_etspc_p
    CLASS CORE  ;
    FOREIGN jb_etspc_p 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.400 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN CK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.590 2.115 0.750 2.785 ; 
        END 
    END CK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.270 1.705 1.430 2.375 ; 
        END 
    END D 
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
                RECT 0.250 3.465 0.410 4.620 ; 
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
                RECT 0.930 0.000 1.090 1.195 ; 
        END 
    END VSS 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.930 2.575 1.090 3.260 ; 
                RECT 0.930 2.575 1.770 2.735 ; 
                RECT 1.610 1.360 1.770 2.735 ; 
        END 
    END Y 
    OBS 
        LAYER Metal1 ;
            RECT 0.930 3.260 1.090 4.065 ; 
            RECT 1.610 0.935 1.770 1.360 ; 
    END 
END jb_etspc_p 
MACRO jb_tspc_lh
    CLASS CORE  ;
    FOREIGN jb_tspc_lh 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.840 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN CK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.590 1.705 0.750 1.965 ; 
                RECT 0.590 1.755 2.790 1.915 ; 
                RECT 2.630 1.705 2.790 1.965 ; 
        END 
    END CK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.930 2.165 1.770 2.325 ; 
        END 
    END D 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.290 2.575 2.450 3.260 ; 
                RECT 2.290 2.575 3.130 2.735 ; 
                RECT 2.970 1.360 3.130 2.735 ; 
        END 
    END Q 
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
                RECT 1.610 3.465 1.770 4.620 ; 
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
                RECT 1.610 0.000 1.770 1.245 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.250 0.985 0.410 2.735 ; 
            RECT 0.250 2.575 2.110 2.735 ; 
            RECT 0.930 2.575 1.090 4.065 ; 
            RECT 1.950 2.525 2.110 2.785 ; 
            RECT 2.290 3.260 2.450 4.065 ; 
            RECT 2.970 0.985 3.130 1.360 ; 
    END 
END jb_tspc_lh 
MACRO jb_tspc_ll
    CLASS CORE  ;
    FOREIGN jb_tspc_ll 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.840 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN CK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.590 2.525 0.750 2.785 ; 
                RECT 0.590 2.575 2.790 2.735 ; 
                RECT 2.630 2.525 2.790 2.785 ; 
        END 
    END CK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.610 2.165 2.450 2.325 ; 
        END 
    END D 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.250 1.755 0.410 3.260 ; 
                RECT 0.250 1.755 1.090 1.915 ; 
                RECT 0.930 1.360 1.090 1.915 ; 
        END 
    END Q 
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
                RECT 1.610 3.465 1.770 4.620 ; 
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
                RECT 1.610 0.000 1.770 1.245 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.250 3.260 0.410 3.995 ; 
            RECT 0.930 0.985 1.090 1.360 ; 
            RECT 1.270 1.705 1.430 1.965 ; 
            RECT 1.270 1.755 3.130 1.915 ; 
            RECT 2.290 0.985 2.450 1.915 ; 
            RECT 2.970 1.755 3.130 3.995 ; 
    END 
END jb_tspc_ll 
MACRO jb_dff_neg
    CLASS CORE  ;
    FOREIGN jb_dff_neg 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 6.720 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN CK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.400 2.555 5.740 2.755 ; 
        END 
    END CK 
    PIN D 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.655 2.115 0.815 2.785 ; 
        END 
    END D 
    PIN QN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.110 1.360 5.270 1.770 ; 
                RECT 5.110 1.755 6.080 1.770 ; 
                RECT 5.920 1.755 6.080 1.770 ; 
        END 
    END QN 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 6.720 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 6.720 4.770 ; 
                RECT 0.250 3.465 0.410 4.620 ; 
                RECT 1.870 3.735 2.030 4.620 ; 
                RECT 4.300 3.465 4.460 4.620 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 6.720 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 6.720 0.150 ; 
                RECT 0.250 0.000 0.410 1.245 ; 
                RECT 4.300 0.000 4.460 1.245 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.060 1.755 1.220 4.065 ; 
            RECT 1.060 1.755 3.245 1.915 ; 
            RECT 1.400 2.550 1.690 2.760 ; 
            RECT 1.465 2.115 1.625 2.785 ; 
            RECT 1.870 0.985 2.030 1.915 ; 
            RECT 2.210 2.550 2.500 2.760 ; 
            RECT 2.275 2.115 2.435 2.785 ; 
            RECT 3.085 1.705 3.245 1.965 ; 
            RECT 3.490 0.985 3.650 1.915 ; 
            RECT 3.490 1.755 3.650 4.065 ; 
            RECT 3.490 1.755 4.865 1.915 ; 
            RECT 3.830 2.550 4.120 2.760 ; 
            RECT 3.895 2.115 4.055 2.785 ; 
            RECT 4.705 1.705 4.865 1.965 ; 
            RECT 5.110 0.985 5.270 1.360 ; 
            RECT 5.110 1.770 5.270 1.915 ; 
            RECT 5.110 1.770 6.080 1.915 ; 
            RECT 5.450 2.550 5.740 2.760 ; 
            RECT 5.515 2.115 5.675 2.785 ; 
            RECT 5.920 1.770 6.080 3.540 ; 
            RECT 5.920 3.260 6.080 3.995 ; 
        LAYER Via1 ;
            RECT 1.450 2.560 1.640 2.750 ; 
            RECT 2.260 2.560 2.450 2.750 ; 
            RECT 3.880 2.560 4.070 2.750 ; 
            RECT 5.500 2.560 5.690 2.750 ; 
    END 
END jb_dff_neg 
MACRO jb_mobius_div2
    CLASS CORE  ;
    FOREIGN jb_mobius_div2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 6.720 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN CK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.590 2.555 4.930 2.755 ; 
        END 
    END CK 
    PIN QN 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.185 1.735 5.740 1.935 ; 
        END 
    END QN 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 6.720 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 6.720 4.770 ; 
                RECT 1.870 3.465 2.030 4.620 ; 
                RECT 4.300 3.735 4.460 4.620 ; 
                RECT 5.920 3.465 6.080 4.620 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 6.720 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 6.720 0.150 ; 
                RECT 1.870 0.000 2.030 1.245 ; 
                RECT 5.920 0.000 6.080 1.245 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.185 1.730 0.475 1.940 ; 
            RECT 0.250 1.755 0.410 3.995 ; 
            RECT 0.590 2.550 0.880 2.760 ; 
            RECT 0.655 2.115 0.815 2.785 ; 
            RECT 0.995 1.730 1.285 1.940 ; 
            RECT 1.060 0.985 1.220 1.915 ; 
            RECT 1.465 1.705 1.625 1.965 ; 
            RECT 1.465 1.755 2.840 1.915 ; 
            RECT 2.210 2.550 2.500 2.760 ; 
            RECT 2.275 2.115 2.435 2.785 ; 
            RECT 2.680 0.985 2.840 1.915 ; 
            RECT 2.680 1.755 2.840 4.065 ; 
            RECT 3.085 1.705 3.245 1.965 ; 
            RECT 3.085 1.755 5.270 1.915 ; 
            RECT 3.830 2.550 4.120 2.760 ; 
            RECT 3.895 2.115 4.055 2.785 ; 
            RECT 4.300 0.985 4.460 1.915 ; 
            RECT 4.640 2.550 4.930 2.760 ; 
            RECT 4.705 2.115 4.865 2.785 ; 
            RECT 5.110 1.755 5.270 4.065 ; 
            RECT 5.450 1.730 5.740 1.940 ; 
            RECT 5.515 1.705 5.675 2.375 ; 
        LAYER Via1 ;
            RECT 0.235 1.740 0.425 1.930 ; 
            RECT 0.640 2.560 0.830 2.750 ; 
            RECT 1.045 1.740 1.235 1.930 ; 
            RECT 2.260 2.560 2.450 2.750 ; 
            RECT 3.880 2.560 4.070 2.750 ; 
            RECT 4.690 2.560 4.880 2.750 ; 
            RECT 5.500 1.740 5.690 1.930 ; 
    END 
END jb_mobius_div2 
MACRO jb_imp_latch
    CLASS CORE  ;
    FOREIGN jb_imp_latch 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 8.160 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN A 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.705 2.115 4.865 2.785 ; 
        END 
    END A 
    PIN B 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.135 2.115 7.295 2.785 ; 
        END 
    END B 
    PIN CK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 2.210 2.145 6.550 2.345 ; 
        END 
    END CK 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.250 1.360 0.410 2.735 ; 
                RECT 0.250 2.575 0.410 3.260 ; 
        END 
    END Q 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 8.160 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 8.160 4.770 ; 
                RECT 1.060 3.465 1.220 4.620 ; 
                RECT 3.490 3.735 3.650 4.620 ; 
                RECT 6.730 3.735 6.890 4.620 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 8.160 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 8.160 0.150 ; 
                RECT 1.060 0.000 1.220 1.245 ; 
                RECT 3.490 0.000 3.650 1.245 ; 
                RECT 5.920 0.000 6.080 1.245 ; 
                RECT 7.540 0.000 7.700 1.245 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.250 0.985 0.410 1.360 ; 
            RECT 0.250 3.260 0.410 4.065 ; 
            RECT 0.655 1.705 0.815 1.965 ; 
            RECT 0.655 1.755 2.840 1.915 ; 
            RECT 1.870 1.755 2.030 3.995 ; 
            RECT 2.210 2.140 2.500 2.350 ; 
            RECT 2.275 2.115 2.435 2.785 ; 
            RECT 2.680 0.985 2.840 1.915 ; 
            RECT 3.085 1.705 3.245 1.965 ; 
            RECT 3.085 1.755 5.270 1.915 ; 
            RECT 3.830 2.140 4.120 2.350 ; 
            RECT 3.895 2.115 4.055 2.785 ; 
            RECT 4.300 0.985 4.460 1.915 ; 
            RECT 5.110 1.755 5.270 4.065 ; 
            RECT 5.515 1.705 5.675 1.965 ; 
            RECT 5.515 1.755 7.700 1.915 ; 
            RECT 6.260 2.140 6.550 2.350 ; 
            RECT 6.325 2.115 6.485 2.785 ; 
            RECT 6.730 0.985 6.890 1.915 ; 
            RECT 7.540 1.755 7.700 4.065 ; 
        LAYER Via1 ;
            RECT 2.260 2.150 2.450 2.340 ; 
            RECT 3.880 2.150 4.070 2.340 ; 
            RECT 6.310 2.150 6.500 2.340 ; 
    END 
END jb_imp_latch 
MACRO jb_prescaler23
    CLASS CORE  ;
    FOREIGN jb_prescaler23 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.800 BY 4.620 ;
    SYMMETRY X Y ;
    SITE JbSite ;
    PIN CK 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.085 1.705 3.245 1.965 ; 
                RECT 3.085 1.755 4.055 1.915 ; 
                RECT 3.895 1.705 4.055 1.965 ; 
        END 
    END CK 
    PIN Q 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.590 2.555 4.525 2.755 ; 
        END 
    END Q 
    PIN VBN 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 0.375 4.800 0.575 ; 
        END 
    END VBN 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 4.470 4.800 4.770 ; 
                RECT 0.250 3.095 0.410 4.620 ; 
                RECT 2.680 3.095 2.840 4.620 ; 
        END 
    END VDD 
    PIN VNW 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 4.045 4.800 4.245 ; 
        END 
    END VNW 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 -0.150 4.800 0.150 ; 
                RECT 1.060 0.000 1.220 1.515 ; 
                RECT 3.490 0.000 3.650 1.515 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.590 2.550 0.880 2.760 ; 
            RECT 0.655 2.115 0.815 2.785 ; 
            RECT 0.995 1.730 1.285 1.940 ; 
            RECT 1.060 1.755 1.220 4.035 ; 
            RECT 1.140 1.755 1.545 1.915 ; 
            RECT 1.465 1.705 1.625 2.375 ; 
            RECT 1.805 2.550 2.095 2.760 ; 
            RECT 1.870 0.915 2.030 2.325 ; 
            RECT 1.870 2.165 3.650 2.325 ; 
            RECT 1.870 2.575 2.030 4.035 ; 
            RECT 2.275 2.115 2.435 2.375 ; 
            RECT 2.615 1.730 2.905 1.940 ; 
            RECT 2.680 0.915 2.840 1.915 ; 
            RECT 3.490 2.165 3.650 4.035 ; 
            RECT 4.235 2.550 4.525 2.760 ; 
            RECT 4.300 0.915 4.460 2.735 ; 
        LAYER Metal2 ;
            RECT 0.995 1.735 2.905 1.935 ; 
        LAYER Via1 ;
            RECT 0.640 2.560 0.830 2.750 ; 
            RECT 1.045 1.740 1.235 1.930 ; 
            RECT 1.855 2.560 2.045 2.750 ; 
            RECT 2.665 1.740 2.855 1.930 ; 
            RECT 4.285 2.560 4.475 2.750 ; 
    END 
END jb_prescaler23 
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
        LAYER Via1 ;
            RECT 0.385 0.380 0.575 0.570 ; 
            RECT 0.385 4.050 0.575 4.240 ; 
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
MACRO jb_clkmode
    CLASS BLOCK  ;
    FOREIGN jb_clkmode 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 12.000 BY 23.100 ;
    SYMMETRY X Y ;
    PIN CKIN 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 1.010 11.040 11.010 21.040 ; 
        END 
    END CKIN 
    PIN CKP 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal2 ;
                RECT 1.330 21.260 1.710 21.640 ; 
        END 
    END CKP 
    PIN MODE 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.620 16.700 4.000 17.080 ; 
        END 
    END MODE 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.000 22.240 12.000 22.540 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 2.120 21.760 12.000 22.060 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 0.710 0.760 3.010 1.020 ; 
            RECT 0.760 21.320 0.920 22.540 ; 
            RECT 1.330 21.260 1.710 21.640 ; 
            RECT 2.120 21.320 2.280 22.060 ; 
            RECT 2.800 21.320 2.960 21.580 ; 
            RECT 2.800 21.420 4.340 21.580 ; 
            RECT 4.180 17.340 4.340 21.580 ; 
            RECT 4.690 17.340 4.850 22.060 ; 
            RECT 5.200 17.340 5.360 22.060 ; 
        LAYER Via1 ;
            RECT 1.425 21.355 1.615 21.545 ; 
        LAYER Metal3 ;
            RECT 1.330 21.260 1.710 21.640 ; 
        LAYER Metal4 ;
            RECT 1.330 21.260 1.710 21.640 ; 
        LAYER Metal5 ;
            RECT 0.410 10.440 11.610 21.640 ; 
    END 
END jb_clkmode 
END LIBRARY 

