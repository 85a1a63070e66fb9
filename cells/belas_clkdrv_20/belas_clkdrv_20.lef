VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO belas_clkdrv_20
  CLASS BLOCK ;
  FOREIGN belas_clkdrv_20 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 6.72 ;
  SYMMETRY X Y ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 0.8 1.78 ;
    END
  END CK
  PIN CLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0 0.34 6.72 ;
    END
  END CLK
  PIN CLKB
    DIRECTION OUTPUT ;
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
      RECT 2.97 3.58 3.13 3.86 ;
      RECT 3.05 1.24 3.405 1.5 ;
      RECT 3.14 0.22 3.3 1.06 ;
      RECT 3.14 1.68 3.3 3.14 ;
      RECT 3.395 4.175 3.605 4.465 ;
      RECT 3.42 4.465 3.58 6.06 ;
      RECT 3.585 1.24 4.575 1.5 ;
      RECT 3.625 0.635 3.835 0.925 ;
      RECT 3.625 2.255 3.835 2.545 ;
      RECT 3.65 0.48 3.81 0.635 ;
      RECT 3.65 0.925 3.81 1.06 ;
      RECT 3.65 1.68 3.81 2.255 ;
      RECT 3.65 2.545 3.81 2.73 ;
      RECT 3.93 4.24 4.09 6.06 ;
      RECT 4.09 5.22 5.21 5.48 ;
      RECT 4.135 0.635 4.345 0.925 ;
      RECT 4.135 2.255 4.345 2.545 ;
      RECT 4.16 0.48 4.32 0.635 ;
      RECT 4.16 0.925 4.32 1.06 ;
      RECT 4.16 1.68 4.32 2.255 ;
      RECT 4.16 2.545 4.32 2.73 ;
      RECT 4.3 6.22 4.46 6.5 ;
      RECT 4.67 0.22 4.83 1.06 ;
      RECT 4.67 1.68 4.83 3.14 ;
      RECT 4.67 3.58 4.83 5.04 ;
      RECT 4.67 5.66 4.83 6.5 ;
      RECT 4.86 1.24 5.21 1.5 ;
      RECT 5.155 0.635 5.365 0.925 ;
      RECT 5.155 2.255 5.365 2.545 ;
      RECT 5.155 4.175 5.365 4.465 ;
      RECT 5.155 5.795 5.365 6.085 ;
      RECT 5.18 0.48 5.34 0.635 ;
      RECT 5.18 0.925 5.34 1.06 ;
      RECT 5.18 1.68 5.34 2.255 ;
      RECT 5.18 2.545 5.34 2.73 ;
      RECT 5.18 3.99 5.34 4.175 ;
      RECT 5.18 4.465 5.34 5.04 ;
      RECT 5.18 5.66 5.34 5.795 ;
      RECT 5.18 6.085 5.34 6.24 ;
      RECT 5.625 1.24 8.655 1.5 ;
      RECT 5.625 5.22 8.655 5.48 ;
      RECT 5.69 0.22 5.85 1.06 ;
      RECT 5.69 1.68 5.85 3.14 ;
      RECT 5.69 3.58 5.85 5.04 ;
      RECT 5.69 5.66 5.85 6.5 ;
      RECT 6.175 0.635 6.385 0.925 ;
      RECT 6.175 5.795 6.385 6.085 ;
      RECT 6.2 0.22 6.36 0.635 ;
      RECT 6.2 0.925 6.36 1.06 ;
      RECT 6.2 1.68 6.36 3.14 ;
      RECT 6.2 3.58 6.36 5.04 ;
      RECT 6.2 5.66 6.36 5.795 ;
      RECT 6.2 6.085 6.36 6.5 ;
      RECT 6.685 0.635 6.895 0.925 ;
      RECT 6.685 2.255 6.895 2.545 ;
      RECT 6.685 4.175 6.895 4.465 ;
      RECT 6.685 5.795 6.895 6.085 ;
      RECT 6.71 0.48 6.87 0.635 ;
      RECT 6.71 0.925 6.87 1.06 ;
      RECT 6.71 1.68 6.87 2.255 ;
      RECT 6.71 2.545 6.87 2.73 ;
      RECT 6.71 3.99 6.87 4.175 ;
      RECT 6.71 4.465 6.87 5.04 ;
      RECT 6.71 5.66 6.87 5.795 ;
      RECT 6.71 6.085 6.87 6.24 ;
      RECT 7.22 0.22 7.38 1.06 ;
      RECT 7.22 1.68 7.38 3.14 ;
      RECT 7.22 3.58 7.38 5.04 ;
      RECT 7.22 5.66 7.38 6.5 ;
      RECT 7.705 0.635 7.915 0.925 ;
      RECT 7.705 2.255 7.915 2.545 ;
      RECT 7.705 4.175 7.915 4.465 ;
      RECT 7.705 5.795 7.915 6.085 ;
      RECT 7.73 0.48 7.89 0.635 ;
      RECT 7.73 0.925 7.89 1.06 ;
      RECT 7.73 1.68 7.89 2.255 ;
      RECT 7.73 2.545 7.89 2.73 ;
      RECT 7.73 3.99 7.89 4.175 ;
      RECT 7.73 4.465 7.89 5.04 ;
      RECT 7.73 5.66 7.89 5.795 ;
      RECT 7.73 6.085 7.89 6.24 ;
      RECT 8.24 0.22 8.4 1.06 ;
      RECT 8.24 1.68 8.4 3.14 ;
      RECT 8.24 3.58 8.4 5.04 ;
      RECT 8.24 5.66 8.4 6.5 ;
      RECT 8.725 0.635 8.935 0.925 ;
      RECT 8.725 2.255 8.935 2.545 ;
      RECT 8.725 4.175 8.935 4.465 ;
      RECT 8.725 5.795 8.935 6.085 ;
      RECT 8.75 0.48 8.91 0.635 ;
      RECT 8.75 0.925 8.91 1.06 ;
      RECT 8.75 1.68 8.91 2.255 ;
      RECT 8.75 2.545 8.91 2.73 ;
      RECT 8.75 3.99 8.91 4.175 ;
      RECT 8.75 4.465 8.91 5.04 ;
      RECT 8.75 5.66 8.91 5.795 ;
      RECT 8.75 6.085 8.91 6.24 ;
    LAYER Metal2 ;
      RECT 0.34 0.105 6.69 0.305 ;
      RECT 3.15 1.105 3.35 1.825 ;
      RECT 3.4 4.175 3.83 4.465 ;
      RECT 3.63 0.635 3.83 4.175 ;
      RECT 4.14 0.635 4.34 1.27 ;
      RECT 4.14 1.27 4.905 1.47 ;
      RECT 4.14 1.47 4.34 2.545 ;
      RECT 4.905 1.225 5.105 1.515 ;
      RECT 5.115 0.68 5.67 0.88 ;
      RECT 5.115 2.3 5.915 2.5 ;
      RECT 5.115 4.22 5.67 4.42 ;
      RECT 5.115 5.84 5.915 6.04 ;
      RECT 5.16 0.635 5.36 0.68 ;
      RECT 5.16 0.88 5.36 0.925 ;
      RECT 5.16 2.255 5.36 2.3 ;
      RECT 5.16 2.5 5.36 2.545 ;
      RECT 5.16 4.175 5.36 4.22 ;
      RECT 5.16 4.42 5.36 4.465 ;
      RECT 5.16 5.795 5.36 5.84 ;
      RECT 5.16 6.04 5.36 6.085 ;
      RECT 5.67 0.635 5.87 2.3 ;
      RECT 5.67 2.5 5.87 2.545 ;
      RECT 5.67 4.175 5.87 5.84 ;
      RECT 5.67 6.04 5.87 6.085 ;
      RECT 5.87 0.68 5.915 0.88 ;
      RECT 5.87 4.22 5.915 4.42 ;
      RECT 6.18 0.635 6.38 6.085 ;
      RECT 6.645 0.68 8.73 0.88 ;
      RECT 6.645 2.3 8.73 2.5 ;
      RECT 6.645 4.22 8.73 4.42 ;
      RECT 6.645 5.84 8.73 6.04 ;
      RECT 6.69 0.105 6.89 0.68 ;
      RECT 6.69 0.88 6.89 2.3 ;
      RECT 6.69 2.5 6.89 2.545 ;
      RECT 6.69 4.175 6.89 4.22 ;
      RECT 6.69 4.42 6.89 4.465 ;
      RECT 6.69 5.795 6.89 5.84 ;
      RECT 6.69 6.04 6.89 6.085 ;
      RECT 7.71 0.635 7.91 0.68 ;
      RECT 7.71 0.88 7.91 0.925 ;
      RECT 7.71 2.255 7.91 2.3 ;
      RECT 7.71 2.5 7.91 2.545 ;
      RECT 7.71 4.175 7.91 4.22 ;
      RECT 7.71 4.42 7.91 4.465 ;
      RECT 7.71 5.795 7.91 5.84 ;
      RECT 7.71 6.04 7.91 6.085 ;
      RECT 8.73 0.635 8.93 0.925 ;
      RECT 8.73 2.255 8.93 2.545 ;
      RECT 8.73 4.175 8.93 4.465 ;
      RECT 8.73 5.795 8.93 6.085 ;
      RECT 8.93 0.68 8.975 0.88 ;
      RECT 8.93 2.3 8.975 2.5 ;
      RECT 8.93 4.22 9.26 4.42 ;
      RECT 8.93 5.84 9.26 6.04 ;
    LAYER Metal3 ;
      RECT 0.8 1.58 3.395 1.78 ;
  END
END belas_clkdrv_20

END LIBRARY
