VERSION 5.8 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  RESISTANCE RPERSQ 0.1 ;
END Metal1

LAYER Via1
  TYPE CUT ;
  RESISTANCE 10 ;
END Via1

LAYER Metal2
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.08 ;
END Metal2

LAYER Via2
  TYPE CUT ;
  # RESISTANCE 1.0 ;
  RESISTANCE 30 ;
END Via2

LAYER Metal3
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.08 ;
END Metal3

LAYER Via3
  TYPE CUT ;
  RESISTANCE 20 ;
END Via3

LAYER Metal4
  TYPE ROUTING ;
  RESISTANCE RPERSQ 0.08 ;
END Metal4

VIA Via1_stand_in DEFAULT
  RESISTANCE 99 ;
  LAYER Metal1 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END Via1_stand_in

END LIBRARY
