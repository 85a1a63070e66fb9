VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO belas_dicelat_1
  CLASS BLOCK ;
  FOREIGN belas_dicelat_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.36 BY 3.36 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 0.8 1.78 ;
    END
  END D
  PIN CLK0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0 0.34 3.36 ;
    END
  END CLK0
  PIN CLKB0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.02 0 15.22 3.36 ;
    END
  END CLKB0
  PIN CLK1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.58 0 13.78 3.36 ;
    END
  END CLK1
  PIN CLKB1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 0 1.78 3.36 ;
    END
  END CLKB1
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 14.56 1.58 15.36 1.78 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.14 15.36 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 0.22 0.73 0.78 ;
      RECT 0.57 2.4 0.73 3.14 ;
      RECT 0.595 1.11 0.895 1.41 ;
      RECT 0.595 1.92 0.895 2.22 ;
      RECT 1.08 0.48 1.58 0.98 ;
      RECT 1.08 0.98 1.24 2.7 ;
      RECT 1.24 1.215 1.41 1.425 ;
      RECT 1.655 1.17 1.955 1.47 ;
      RECT 1.915 0.48 2.105 0.98 ;
      RECT 1.955 1.215 2.24 1.425 ;
      RECT 1.96 1.7 2.26 2 ;
      RECT 2.375 0.795 2.665 1.005 ;
      RECT 2.44 0.48 2.6 0.795 ;
      RECT 2.44 1.005 2.6 2.7 ;
      RECT 2.88 1.28 3.18 1.6 ;
      RECT 2.95 0.22 3.11 0.98 ;
      RECT 2.95 1.9 3.11 3.14 ;
      RECT 3.395 0.795 3.685 1.005 ;
      RECT 3.46 0.48 3.62 0.795 ;
      RECT 3.46 1.005 3.62 2.7 ;
      RECT 3.8 1.7 4.1 2 ;
      RECT 3.955 0.48 4.145 0.98 ;
      RECT 4.105 1.17 4.405 1.47 ;
      RECT 4.48 0.48 4.98 0.98 ;
      RECT 4.65 2.445 4.82 2.655 ;
      RECT 4.82 0.98 4.98 2.7 ;
      RECT 5.165 1.11 5.465 1.41 ;
      RECT 5.165 1.92 5.465 2.22 ;
      RECT 5.33 0.22 5.49 0.78 ;
      RECT 5.33 2.4 5.49 3.14 ;
      RECT 5.465 1.965 5.88 2.175 ;
      RECT 6.34 1.965 6.755 2.175 ;
      RECT 6.73 0.22 6.89 0.78 ;
      RECT 6.73 2.4 6.89 3.14 ;
      RECT 6.755 1.11 7.055 1.41 ;
      RECT 6.755 1.92 7.055 2.22 ;
      RECT 7.24 0.48 7.74 0.98 ;
      RECT 7.24 0.98 7.4 2.7 ;
      RECT 7.815 1.17 8.115 1.47 ;
      RECT 8.075 0.48 8.265 0.98 ;
      RECT 8.12 1.7 8.42 2 ;
      RECT 8.535 0.795 8.825 1.005 ;
      RECT 8.6 0.48 8.76 0.795 ;
      RECT 8.6 1.005 8.76 2.7 ;
      RECT 9.04 1.28 9.34 1.6 ;
      RECT 9.11 0.22 9.27 0.98 ;
      RECT 9.11 1.9 9.27 3.14 ;
      RECT 9.555 0.795 9.845 1.005 ;
      RECT 9.62 0.48 9.78 0.795 ;
      RECT 9.62 1.005 9.78 2.7 ;
      RECT 9.96 1.7 10.26 2 ;
      RECT 10.115 0.48 10.305 0.98 ;
      RECT 10.265 1.17 10.565 1.47 ;
      RECT 10.64 0.48 11.14 0.98 ;
      RECT 10.81 1.995 10.98 2.205 ;
      RECT 10.98 0.98 11.14 2.7 ;
      RECT 11.325 1.11 11.625 1.41 ;
      RECT 11.325 1.92 11.625 2.22 ;
      RECT 11.49 0.22 11.65 0.78 ;
      RECT 11.49 2.4 11.65 3.14 ;
      RECT 12 0.22 12.16 0.98 ;
      RECT 12 1.9 12.16 3.14 ;
      RECT 12.345 1.4 12.645 1.7 ;
      RECT 12.51 0.48 13.01 0.98 ;
      RECT 12.51 1.9 13.01 2.7 ;
      RECT 12.865 1.17 13.165 1.47 ;
      RECT 13.36 0.48 13.52 2.7 ;
      RECT 13.52 1.39 13.735 1.71 ;
      RECT 13.915 0.48 14.075 1.2 ;
      RECT 13.915 1.2 14.935 1.36 ;
      RECT 13.915 1.36 14.075 2.7 ;
      RECT 14.255 1.175 14.545 1.2 ;
      RECT 14.255 1.36 14.545 1.385 ;
      RECT 14.425 0.22 14.585 0.98 ;
      RECT 14.425 1.9 14.585 3.14 ;
      RECT 14.935 0.48 15.095 2.7 ;
    LAYER Metal2 ;
      RECT 0.555 1.88 0.935 2.26 ;
      RECT 0.645 0.275 0.845 1.405 ;
      RECT 1.165 0.93 1.365 1.65 ;
      RECT 1.995 0.695 2.195 1.465 ;
      RECT 2.01 1.705 2.21 2.665 ;
      RECT 2.42 0.755 2.62 0.8 ;
      RECT 2.42 0.8 3.44 1 ;
      RECT 2.42 1 2.62 1.045 ;
      RECT 2.93 1.295 3.13 2.015 ;
      RECT 3.44 0.755 3.64 1.825 ;
      RECT 3.85 1.705 4.05 2.665 ;
      RECT 4.155 0.695 4.355 1.465 ;
      RECT 4.695 2.385 4.895 3.105 ;
      RECT 5.215 1.115 5.415 2.245 ;
      RECT 5.635 0.275 5.835 2.215 ;
      RECT 6.385 1.115 6.585 2.215 ;
      RECT 6.805 1.115 7.005 3.085 ;
      RECT 7.325 0.165 7.525 0.885 ;
      RECT 7.865 0.695 8.065 1.465 ;
      RECT 8.17 1.705 8.37 2.665 ;
      RECT 8.58 0.755 8.78 0.8 ;
      RECT 8.58 0.8 9.6 1 ;
      RECT 8.58 1 8.78 1.045 ;
      RECT 9.09 1.295 9.29 2.015 ;
      RECT 9.6 0.755 9.8 1.045 ;
      RECT 10.01 1.705 10.21 2.665 ;
      RECT 10.315 0.695 10.515 1.465 ;
      RECT 10.855 1.74 11.055 2.46 ;
      RECT 11.285 1.07 11.665 1.45 ;
      RECT 11.375 1.925 11.575 3.085 ;
      RECT 12.395 1.405 12.595 2.245 ;
      RECT 12.915 0.275 13.115 1.465 ;
      RECT 14.3 1.12 14.5 1.84 ;
    LAYER Metal3 ;
      RECT 0.095 0.74 10.56 0.94 ;
      RECT 0.6 0.32 13.16 0.52 ;
      RECT 0.6 2 12.64 2.2 ;
      RECT 0.8 1.58 3.175 1.78 ;
      RECT 1.12 1.16 11.62 1.36 ;
      RECT 1.965 2.42 13.825 2.62 ;
      RECT 3.395 1.58 9.335 1.78 ;
      RECT 4.65 2.84 11.62 3.04 ;
      RECT 14.255 1.58 14.56 1.78 ;
  END
END belas_dicelat_1

END LIBRARY
