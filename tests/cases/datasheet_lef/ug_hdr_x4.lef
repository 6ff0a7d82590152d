# ug_hdr_x4.lef of views/lef, a case of tests/test_char_datasheet.py
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ug_hdr_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ug_hdr_x4 0 0 ;
  SIZE 6.720 BY 4.200 ;
  SYMMETRY X Y ;
  SITE ug_core ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.620 0.825 2.050 ;
    END
  END SLEEP
  PIN SLEEPOUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.910 0.780 2.070 3.075 ;
        RECT 1.990 0.935 2.265 1.225 ;
    END
  END SLEEPOUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 3.710 0.210 4.410 3.990 ;
    END
  END VDD
  PIN VDDV
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.700 6.720 4.200 ;
    END
  END VDDV
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 6.720 0.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.080 0.500 1.240 1.380 ;
      RECT 2.070 2.370 2.210 2.630 ;
      RECT 0.250 0.780 0.410 2.420 ;
      RECT 0.250 2.420 1.705 2.580 ;
      RECT 0.250 2.580 0.410 3.075 ;
      RECT 2.420 2.305 6.210 2.675 ;
      RECT 1.080 2.815 1.240 3.320 ;
      RECT 2.420 2.675 2.580 3.320 ;
      RECT 3.980 2.675 4.140 3.430 ;
      RECT 5.540 2.675 5.700 3.430 ;
      RECT 6.050 2.675 6.210 3.430 ;
      RECT 1.080 3.320 2.580 3.480 ;
      RECT 1.080 3.480 1.240 3.520 ;
      RECT 3.200 2.855 3.360 3.700 ;
      RECT 4.760 2.855 4.920 3.700 ;
  END
END ug_hdr_x4
END LIBRARY
