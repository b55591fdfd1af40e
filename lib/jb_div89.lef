VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

VIA jb_div89_via1_2_1800_300_1_4_410_410
  VIARULE via1Array ;
  CUTSIZE 0.19 0.19 ;
  LAYERS Metal1 Via1 Metal2 ;
  CUTSPACING 0.22 0.22 ;
  ENCLOSURE 0.05 0.055 0.005 0.05 ;
  ROWCOL 1 4 ;
END jb_div89_via1_2_1800_300_1_4_410_410

VIA jb_div89_via2_3_1800_300_1_4_410_410
  VIARULE via2Array ;
  CUTSIZE 0.19 0.19 ;
  LAYERS Metal2 Via2 Metal3 ;
  CUTSPACING 0.22 0.22 ;
  ENCLOSURE 0.005 0.05 0.05 0.005 ;
  ROWCOL 1 4 ;
END jb_div89_via2_3_1800_300_1_4_410_410

VIA jb_div89_via3_4_1800_300_1_4_410_410
  VIARULE via3Array ;
  CUTSIZE 0.19 0.19 ;
  LAYERS Metal3 Via3 Metal4 ;
  CUTSPACING 0.22 0.22 ;
  ENCLOSURE 0.05 0.005 0.005 0.05 ;
  ROWCOL 1 4 ;
END jb_div89_via3_4_1800_300_1_4_410_410

VIA jb_div89_via4_5_1800_300_1_4_410_410
  VIARULE via4Array ;
  CUTSIZE 0.19 0.19 ;
  LAYERS Metal4 Via4 Metal5 ;
  CUTSPACING 0.22 0.22 ;
  ENCLOSURE 0.005 0.05 0.05 0.005 ;
  ROWCOL 1 4 ;
END jb_div89_via4_5_1800_300_1_4_410_410

VIA jb_div89_via5_6_1800_300_1_1_840_840
  VIARULE viaTop1Array ;
  CUTSIZE 0.42 0.42 ;
  LAYERS Metal5 TopVia1 TopMetal1 ;
  CUTSPACING 0.42 0.42 ;
  ENCLOSURE 0.1 0.1 0.69 0.42 ;
END jb_div89_via5_6_1800_300_1_1_840_840

MACRO jb_div89
  FOREIGN jb_div89 0 0 ;
  CLASS BLOCK ;
  SIZE 33.6 BY 36.96 ;
  PIN VDD
    USE POWER ;
    DIRECTION INOUT ;
    PORT
      LAYER TopMetal1 ;
        RECT  22.9 13.23 24.7 23.73 ;
        RECT  12.9 13.23 14.7 23.73 ;
      LAYER Metal1 ;
        RECT  4.8 22.95 28.8 23.25 ;
        RECT  4.8 13.71 28.8 14.01 ;
      LAYER Metal5 ;
        RECT  23.04 22.79 24.56 23.41 ;
      VIA 23.8 23.1 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 23.8 23.1 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 23.8 23.1 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 23.8 23.1 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 23.8 23.1 jb_div89_via1_2_1800_300_1_4_410_410 ;
      LAYER Metal5 ;
        RECT  23.04 13.55 24.56 14.17 ;
      VIA 23.8 13.86 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 23.8 13.86 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 23.8 13.86 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 23.8 13.86 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 23.8 13.86 jb_div89_via1_2_1800_300_1_4_410_410 ;
      LAYER Metal5 ;
        RECT  13.04 22.79 14.56 23.41 ;
      VIA 13.8 23.1 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 13.8 23.1 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 13.8 23.1 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 13.8 23.1 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 13.8 23.1 jb_div89_via1_2_1800_300_1_4_410_410 ;
      LAYER Metal5 ;
        RECT  13.04 13.55 14.56 14.17 ;
      VIA 13.8 13.86 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 13.8 13.86 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 13.8 13.86 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 13.8 13.86 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 13.8 13.86 jb_div89_via1_2_1800_300_1_4_410_410 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    DIRECTION INOUT ;
    PORT
      LAYER TopMetal1 ;
        RECT  27.9 8.61 29.7 28.35 ;
        RECT  17.9 8.61 19.7 28.35 ;
        RECT  7.9 8.61 9.7 28.35 ;
      LAYER Metal1 ;
        RECT  4.8 27.57 29.7 27.87 ;
        RECT  4.8 18.33 29.7 18.63 ;
        RECT  4.8 9.09 29.7 9.39 ;
      LAYER Metal5 ;
        RECT  28.04 27.41 29.56 28.03 ;
      VIA 28.8 27.72 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 28.8 27.72 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 28.8 27.72 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 28.8 27.72 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 28.8 27.72 jb_div89_via1_2_1800_300_1_4_410_410 ;
      LAYER Metal5 ;
        RECT  28.04 18.17 29.56 18.79 ;
      VIA 28.8 18.48 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 28.8 18.48 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 28.8 18.48 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 28.8 18.48 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 28.8 18.48 jb_div89_via1_2_1800_300_1_4_410_410 ;
      LAYER Metal5 ;
        RECT  28.04 8.93 29.56 9.55 ;
      VIA 28.8 9.24 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 28.8 9.24 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 28.8 9.24 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 28.8 9.24 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 28.8 9.24 jb_div89_via1_2_1800_300_1_4_410_410 ;
      LAYER Metal5 ;
        RECT  18.04 27.41 19.56 28.03 ;
      VIA 18.8 27.72 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 18.8 27.72 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 18.8 27.72 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 18.8 27.72 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 18.8 27.72 jb_div89_via1_2_1800_300_1_4_410_410 ;
      LAYER Metal5 ;
        RECT  18.04 18.17 19.56 18.79 ;
      VIA 18.8 18.48 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 18.8 18.48 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 18.8 18.48 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 18.8 18.48 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 18.8 18.48 jb_div89_via1_2_1800_300_1_4_410_410 ;
      LAYER Metal5 ;
        RECT  18.04 8.93 19.56 9.55 ;
      VIA 18.8 9.24 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 18.8 9.24 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 18.8 9.24 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 18.8 9.24 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 18.8 9.24 jb_div89_via1_2_1800_300_1_4_410_410 ;
      LAYER Metal5 ;
        RECT  8.04 27.41 9.56 28.03 ;
      VIA 8.8 27.72 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 8.8 27.72 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 8.8 27.72 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 8.8 27.72 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 8.8 27.72 jb_div89_via1_2_1800_300_1_4_410_410 ;
      LAYER Metal5 ;
        RECT  8.04 18.17 9.56 18.79 ;
      VIA 8.8 18.48 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 8.8 18.48 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 8.8 18.48 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 8.8 18.48 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 8.8 18.48 jb_div89_via1_2_1800_300_1_4_410_410 ;
      LAYER Metal5 ;
        RECT  8.04 8.93 9.56 9.55 ;
      VIA 8.8 9.24 jb_div89_via5_6_1800_300_1_1_840_840 ;
      VIA 8.8 9.24 jb_div89_via4_5_1800_300_1_4_410_410 ;
      VIA 8.8 9.24 jb_div89_via3_4_1800_300_1_4_410_410 ;
      VIA 8.8 9.24 jb_div89_via2_3_1800_300_1_4_410_410 ;
      VIA 8.8 9.24 jb_div89_via1_2_1800_300_1_4_410_410 ;
    END
  END VSS
  PIN CKP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  32.88 16.28 33.6 16.48 ;
    END
  END CKP
  PIN MB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  32.88 19.64 33.6 19.84 ;
    END
  END MB
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  32.88 17.96 33.6 18.16 ;
    END
  END MC
  PIN MODE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  32.88 17.12 33.6 17.32 ;
    END
  END MODE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  32.88 18.8 33.6 19 ;
    END
  END Q
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 26.36 0.72 26.56 ;
    END
  END VBN
  PIN VNW
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 23 0.72 23.2 ;
    END
  END VNW
  OBS
    LAYER Metal1 ;
     RECT  0 8.61 33.6 28.35 ;
    LAYER Metal2 ;
     RECT  0 8.61 33.6 28.35 ;
    LAYER Metal3 ;
     RECT  0 8.61 33.6 28.35 ;
    LAYER Metal4 ;
     RECT  0 8.61 33.6 28.35 ;
    LAYER Metal5 ;
     RECT  0 8.61 33.6 28.35 ;
    LAYER TopMetal1 ;
     RECT  0 8.61 33.6 28.35 ;
  END
END jb_div89
END LIBRARY
