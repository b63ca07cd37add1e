VERSION 5.7 ;
MACRO TRACKS
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.360 1.180 1.520 1.340 ;
        RECT 1.360 1.340 1.440 2.100 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 2.020 0.560 2.560 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.900 0.800 1.020 0.900 ;
        RECT 0.900 0.820 1.020 0.880 ;
      LAYER Metal2 ;
        RECT 0.900 1.200 1.020 1.300 ;
    END
  END B
END TRACKS
END LIBRARY
