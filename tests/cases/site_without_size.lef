VERSION 5.7 ;
SITE  CoreSite
    CLASS       CORE ;
    SYMMETRY    Y ;
END  CoreSite
END LIBRARY
