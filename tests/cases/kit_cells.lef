# ------------------------------------------------------------------
# kit_cells.lef : small macros for the LEF area tests
# ------------------------------------------------------------------
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nokit_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END nokit_inv

MACRO nokit_nosize
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE CoreSite ;
END nokit_nosize

MACRO nokit_badsize
  CLASS CORE ;
  SIZE 1.44 3.78 ;
END nokit_badsize

END LIBRARY
