VERSION 5.7 ;
MACRO DLYS2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SITE CoreSite ;
END DLYS2_1
END LIBRARY
