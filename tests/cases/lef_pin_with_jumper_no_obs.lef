VERSION 5.7 ;
MACRO jumper_case
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN PCK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.150 5.715 1.770 6.005 ;
      LAYER Metal2 ;
        RECT 0.710 2.990 0.910 4.570 ;
    END
  END PCK
END jumper_case
END LIBRARY
