VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE stageslice_7t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 2.94 ;
END stageslice_7t

END LIBRARY
