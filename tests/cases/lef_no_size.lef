VERSION 5.8 ;
MACRO sg13g2_inv_8
  CLASS CORE ;
  ORIGIN 0 0 ;
END sg13g2_inv_8
END LIBRARY
