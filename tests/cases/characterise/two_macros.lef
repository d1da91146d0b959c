VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zt_wide_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SITE CoreSite ;
END zt_wide_1

MACRO zt_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zt_inv_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END zt_inv_1

END LIBRARY
