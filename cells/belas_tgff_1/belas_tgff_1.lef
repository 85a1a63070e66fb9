VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO belas_tgff_1
  CLASS BLOCK ;
  FOREIGN belas_tgff_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 3.36 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 0.8 1.78 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0 0.34 3.36 ;
    END
  END CLK
  PIN CLKB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.26 0 9.46 3.36 ;
    END
  END CLKB
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.8 1.58 9.6 1.78 ;
    END
  END Q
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
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.5 0.48 0.975 0.98 ;
      RECT 0.55 1.16 2.75 1.32 ;
      RECT 0.55 1.32 0.71 1.9 ;
      RECT 0.55 1.9 0.975 2.18 ;
      RECT 0.815 2.18 0.975 2.7 ;
      RECT 0.935 1.51 1.365 1.72 ;
      RECT 1.325 0.48 1.825 0.98 ;
      RECT 1.325 1.9 1.825 2.7 ;
      RECT 1.785 1.51 2.215 1.72 ;
      RECT 2.175 0.48 3.025 0.98 ;
      RECT 2.175 1.9 2.335 2.7 ;
      RECT 2.335 1.9 2.55 2.28 ;
      RECT 2.75 0.98 2.91 1.9 ;
      RECT 2.75 1.9 3.025 2.7 ;
      RECT 3.095 1.44 3.425 1.72 ;
      RECT 3.375 0.22 3.535 0.98 ;
      RECT 3.375 1.9 3.535 3.14 ;
      RECT 3.605 1.16 3.815 1.59 ;
      RECT 3.885 0.48 4.925 0.98 ;
      RECT 3.885 1.9 4.16 2.7 ;
      RECT 4 0.98 4.16 1.9 ;
      RECT 4.34 1.16 4.77 1.37 ;
      RECT 4.765 1.9 4.925 2.7 ;
      RECT 4.885 1.51 5.605 1.72 ;
      RECT 5.275 0.48 5.775 0.98 ;
      RECT 5.275 1.9 5.775 2.7 ;
      RECT 5.445 1.16 5.605 1.51 ;
      RECT 5.605 1.16 6.08 1.32 ;
      RECT 6.125 0.48 6.625 0.98 ;
      RECT 6.125 1.9 6.625 2.7 ;
      RECT 6.295 0.98 6.455 1.9 ;
      RECT 6.67 1.16 7.485 1.32 ;
      RECT 6.975 0.22 7.135 0.98 ;
      RECT 6.975 1.9 7.135 3.14 ;
      RECT 7.46 1.535 7.67 1.825 ;
      RECT 7.485 0.48 7.645 1.535 ;
      RECT 7.485 1.825 7.645 2.7 ;
      RECT 7.995 0.22 8.155 0.98 ;
      RECT 7.995 1.9 8.155 3.14 ;
      RECT 8.085 1.51 8.515 1.72 ;
    LAYER Metal2 ;
      RECT 0.34 0.105 4.455 0.305 ;
      RECT 0.55 0.585 0.75 1.825 ;
      RECT 1.05 1.47 1.25 3.055 ;
      RECT 1.05 3.055 9.26 3.255 ;
      RECT 1.475 0.585 1.675 2.45 ;
      RECT 1.475 2.45 3.61 2.65 ;
      RECT 1.475 2.65 1.675 2.695 ;
      RECT 1.9 0.305 2.1 1.76 ;
      RECT 2.345 1.355 2.545 2.22 ;
      RECT 3.145 0.585 3.345 1.76 ;
      RECT 3.345 0.63 4.17 0.83 ;
      RECT 3.61 1.19 3.81 2.695 ;
      RECT 4.455 0.105 4.655 1.41 ;
      RECT 5 1.47 5.2 3.055 ;
      RECT 5.425 0.585 5.625 0.63 ;
      RECT 5.425 0.63 8.2 0.83 ;
      RECT 5.425 0.83 5.625 2.22 ;
      RECT 7.465 1.28 7.665 2.02 ;
      RECT 8.2 0.585 8.4 1.76 ;
    LAYER Metal3 ;
      RECT 0.8 1.58 2.59 1.78 ;
      RECT 7.42 1.58 8.8 1.78 ;
  END
END belas_tgff_1

END LIBRARY
