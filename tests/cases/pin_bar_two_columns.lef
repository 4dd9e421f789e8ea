VERSION 5.7 ;
MACRO access_case
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 7.560 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.420 3.000 1.200 3.290 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
    END
  END VSS
END access_case
END LIBRARY
