# ug_dfrbp_1.lef of views/lef, a case of tests/test_char_datasheet.py
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ug_dfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ug_dfrbp_1 0 0 ;
  SIZE 15.360 BY 4.200 ;
  SYMMETRY X Y ;
  SITE ug_core ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.540 0.720 0.750 3.480 ;
        RECT 0.615 1.955 0.825 2.245 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.340 1.175 2.550 3.025 ;
        RECT 2.445 1.955 2.745 2.245 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.010 1.175 8.220 3.025 ;
        RECT 8.115 1.260 8.505 1.550 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.135 1.955 12.355 2.245 ;
        RECT 12.250 0.720 12.460 3.480 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.900 0.720 15.110 3.480 ;
        RECT 15.005 1.955 15.225 2.245 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.700 15.360 4.200 ;
    END
  END VDD
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
  END VNW
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 15.360 0.500 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 12.460 0.720 13.735 1.070 ;
      RECT 11.135 1.250 11.295 1.290 ;
      RECT 8.505 1.290 11.320 1.550 ;
      RECT 4.440 1.250 4.650 2.470 ;
      RECT 8.400 1.730 8.610 2.210 ;
      RECT 8.400 2.210 11.295 2.470 ;
      RECT 4.830 1.730 5.040 2.690 ;
      RECT 4.465 2.690 5.040 2.950 ;
      RECT 10.135 0.720 11.605 0.735 ;
      RECT 10.135 0.735 11.710 0.995 ;
      RECT 11.500 0.995 11.710 2.765 ;
      RECT 11.025 2.765 11.710 3.025 ;
      RECT 0.175 0.720 0.335 0.735 ;
      RECT 0.150 0.735 0.360 3.465 ;
      RECT 0.175 3.465 0.335 3.480 ;
      RECT 1.835 0.720 1.995 0.735 ;
      RECT 1.810 0.735 2.020 1.730 ;
      RECT 1.810 1.730 2.135 1.990 ;
      RECT 1.810 1.990 2.020 3.465 ;
      RECT 1.835 3.465 1.995 3.480 ;
      RECT 2.665 0.720 3.715 0.735 ;
      RECT 2.665 0.735 3.820 0.995 ;
      RECT 3.610 0.995 3.820 3.205 ;
      RECT 2.665 3.205 3.820 3.465 ;
      RECT 2.665 3.465 3.715 3.480 ;
      RECT 5.155 0.720 5.325 0.735 ;
      RECT 5.155 0.735 5.430 0.995 ;
      RECT 5.220 0.995 5.430 3.205 ;
      RECT 6.930 1.250 7.140 3.205 ;
      RECT 5.155 3.205 7.140 3.465 ;
      RECT 5.155 3.465 7.035 3.480 ;
      RECT 6.205 0.720 8.635 0.735 ;
      RECT 6.100 0.735 8.635 0.995 ;
      RECT 6.100 0.995 6.310 2.950 ;
      RECT 8.400 2.765 10.295 3.025 ;
      RECT 7.620 0.995 7.830 3.205 ;
      RECT 8.400 3.025 8.610 3.205 ;
      RECT 7.620 3.205 8.610 3.465 ;
      RECT 7.645 3.465 8.505 3.480 ;
      RECT 9.305 3.205 12.045 3.480 ;
      RECT 12.460 3.130 13.735 3.480 ;
      RECT 14.070 0.720 14.280 1.995 ;
      RECT 12.460 1.995 14.280 2.205 ;
      RECT 14.070 2.205 14.280 3.480 ;
  END
END ug_dfrbp_1
END LIBRARY
