VERSION 5.7 ;
MACRO PDLY2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.780 ;
  SITE CoreSite ;
END PDLY2_1
END LIBRARY
