VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO belas_endcap_20
  CLASS BLOCK ;
  FOREIGN belas_endcap_20 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 1.68 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.13 0.22 9.47 1.21 ;
  END
END belas_endcap_20

END LIBRARY
