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
      RECT 0.315 0.22 0.475 1.03 ;
      RECT 0.315 1.82 0.475 3.14 ;
      RECT 0.545 1.21 0.755 1.64 ;
      RECT 0.825 0.48 0.94 1.03 ;
      RECT 0.825 1.82 0.94 2.7 ;
      RECT 0.94 0.48 1.1 1.9 ;
      RECT 0.94 1.9 1.865 2.7 ;
      RECT 1.1 0.48 1.865 0.98 ;
      RECT 1.28 1.16 1.71 1.37 ;
      RECT 1.825 1.51 2.545 1.72 ;
      RECT 2.215 0.48 2.715 0.98 ;
      RECT 2.215 1.9 2.715 2.7 ;
      RECT 2.385 1.16 2.545 1.51 ;
      RECT 2.545 1.16 3.02 1.32 ;
      RECT 3.065 0.48 3.565 0.98 ;
      RECT 3.065 1.9 3.565 2.7 ;
      RECT 3.235 0.98 3.395 1.9 ;
      RECT 3.635 1.44 3.965 1.72 ;
      RECT 3.915 0.22 4.075 0.98 ;
      RECT 3.915 1.9 4.075 3.14 ;
      RECT 4.145 1.16 4.355 1.59 ;
      RECT 4.425 0.48 5.465 0.98 ;
      RECT 4.425 1.9 5.465 2.7 ;
      RECT 4.54 0.98 4.7 1.9 ;
      RECT 4.88 1.16 5.31 1.37 ;
      RECT 5.425 1.51 6.145 1.72 ;
      RECT 5.815 0.48 6.315 0.98 ;
      RECT 5.815 1.9 6.315 2.7 ;
      RECT 5.985 1.16 6.145 1.51 ;
      RECT 6.145 1.16 6.62 1.32 ;
      RECT 6.665 0.48 7.165 0.98 ;
      RECT 6.665 1.9 7.165 2.7 ;
      RECT 6.835 0.98 6.995 1.9 ;
      RECT 7.38 1.16 9.045 1.32 ;
      RECT 7.515 0.22 7.675 0.98 ;
      RECT 7.515 1.9 7.675 3.14 ;
      RECT 8 0.585 8.21 0.875 ;
      RECT 8 1.93 8.025 2.22 ;
      RECT 8.025 0.48 8.185 0.585 ;
      RECT 8.025 0.875 8.185 0.98 ;
      RECT 8.025 1.9 8.185 2.7 ;
      RECT 8.185 1.93 8.21 2.22 ;
      RECT 8.385 1.51 8.815 1.72 ;
      RECT 8.535 0.22 8.695 0.98 ;
      RECT 8.535 1.9 8.695 3.14 ;
      RECT 9.045 0.48 9.205 2.7 ;
    LAYER Metal2 ;
      RECT 0.34 0.105 4.995 0.305 ;
      RECT 0.55 1.1 0.75 1.825 ;
      RECT 1.395 1.12 1.595 3.055 ;
      RECT 1.395 3.055 9.26 3.255 ;
      RECT 1.94 0.305 2.14 1.76 ;
      RECT 2.365 0.585 2.565 0.63 ;
      RECT 2.365 0.63 4.15 0.83 ;
      RECT 2.365 0.83 2.565 2.22 ;
      RECT 3.64 2.45 3.685 2.65 ;
      RECT 3.685 1.47 3.885 2.695 ;
      RECT 3.885 2.45 4.765 2.65 ;
      RECT 4.15 0.585 4.35 1.48 ;
      RECT 4.35 0.63 4.395 0.83 ;
      RECT 4.995 0.105 5.195 1.41 ;
      RECT 5.54 1.47 5.74 3.055 ;
      RECT 5.965 0.585 6.165 2.45 ;
      RECT 5.965 2.45 8.5 2.65 ;
      RECT 5.965 2.65 6.165 2.695 ;
      RECT 6.77 0.63 8.005 0.83 ;
      RECT 8.005 0.585 8.205 2.22 ;
      RECT 8.205 0.63 8.25 0.83 ;
      RECT 8.5 1.47 8.7 2.695 ;
      RECT 8.7 2.45 8.745 2.65 ;
    LAYER Metal3 ;
      RECT 7.96 1.58 8.8 1.78 ;
  END
END belas_tgff_1

END LIBRARY
