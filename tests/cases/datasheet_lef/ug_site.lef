# ug_site.lef of views/lef, a case of tests/test_char_datasheet.py
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE ug_core
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 4.2 ;
END ug_core
END LIBRARY
