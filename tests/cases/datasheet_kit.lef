# the SIZE of sg13g2_dfrbp_1 in the kit's sg13g2_stdcell.lef, a case of tests/test_char_datasheet.py
VERSION 5.7 ;
MACRO sg13g2_dfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sg13g2_dfrbp_1 0 0 ;
  SIZE 13.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END sg13g2_dfrbp_1
END LIBRARY
