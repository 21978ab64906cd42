# Sizes of the characteriser's own three-state test cells
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO small_ebufn
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.14 BY 2.72 ;
END small_ebufn

MACRO small_ebufn_keep
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 4.14 BY 2.72 ;
END small_ebufn_keep

END LIBRARY
