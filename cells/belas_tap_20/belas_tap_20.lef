VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO belas_tap_20
  CLASS BLOCK ;
  FOREIGN belas_tap_20 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 6.72 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0 0.34 6.72 ;
    END
  END CLK
  PIN CLKB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 0 9.46 6.72 ;
    END
  END CLKB
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.14 9.6 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0 6.5 9.6 6.94 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.13 0.22 9.47 1.21 ;
      RECT 0.13 1.79 9.47 3.14 ;
      RECT 0.13 3.58 9.47 4.93 ;
      RECT 0.13 5.51 9.47 6.5 ;
    LAYER Metal2 ;
      RECT 8.3 0.395 8.5 6.325 ;
  END
END belas_tap_20

END LIBRARY
