VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE unit12t
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END unit12t

END LIBRARY
