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
      RECT 0.42 3.58 0.58 3.86 ;
      RECT 0.5 1.24 0.855 1.5 ;
      RECT 0.59 0.22 0.75 1.06 ;
      RECT 0.59 1.68 0.75 3.14 ;
      RECT 0.845 4.175 0.87 4.465 ;
      RECT 0.87 4.14 1.03 6.11 ;
      RECT 1.03 4.175 1.055 4.465 ;
      RECT 1.035 1.24 2.025 1.5 ;
      RECT 1.075 0.635 1.285 0.925 ;
      RECT 1.075 2.255 1.285 2.545 ;
      RECT 1.1 0.48 1.26 0.635 ;
      RECT 1.1 0.925 1.26 1.06 ;
      RECT 1.1 1.68 1.26 2.255 ;
      RECT 1.1 2.545 1.26 2.73 ;
      RECT 1.38 4.14 1.54 6.11 ;
      RECT 1.54 5.22 3.045 5.48 ;
      RECT 1.585 0.635 1.795 0.925 ;
      RECT 1.585 2.255 1.795 2.545 ;
      RECT 1.61 0.48 1.77 0.635 ;
      RECT 1.61 0.925 1.77 1.06 ;
      RECT 1.61 1.68 1.77 2.255 ;
      RECT 1.61 2.545 1.77 2.73 ;
      RECT 1.75 6.22 1.91 6.5 ;
      RECT 2.12 0.22 2.28 1.06 ;
      RECT 2.12 1.68 2.28 3.14 ;
      RECT 2.12 3.58 2.28 5.04 ;
      RECT 2.12 5.66 2.28 6.5 ;
      RECT 2.31 1.24 3.045 1.5 ;
      RECT 2.605 0.635 2.815 0.925 ;
      RECT 2.605 2.255 2.815 2.545 ;
      RECT 2.605 4.175 2.815 4.465 ;
      RECT 2.605 5.795 2.815 6.085 ;
      RECT 2.63 0.48 2.79 0.635 ;
      RECT 2.63 0.925 2.79 1.06 ;
      RECT 2.63 1.68 2.79 2.255 ;
      RECT 2.63 2.545 2.79 2.73 ;
      RECT 2.63 3.99 2.79 4.175 ;
      RECT 2.63 4.465 2.79 5.04 ;
      RECT 2.63 5.66 2.79 5.795 ;
      RECT 2.63 6.085 2.79 6.24 ;
      RECT 3.14 0.22 3.3 1.06 ;
      RECT 3.14 1.68 3.3 3.14 ;
      RECT 3.14 3.58 3.3 5.04 ;
      RECT 3.14 5.66 3.3 6.5 ;
      RECT 3.585 1.24 9.165 1.5 ;
      RECT 3.585 5.22 9.165 5.48 ;
      RECT 3.625 0.635 3.835 0.925 ;
      RECT 3.625 2.255 3.835 2.545 ;
      RECT 3.625 4.175 3.835 4.465 ;
      RECT 3.625 5.795 3.835 6.085 ;
      RECT 3.65 0.48 3.81 0.635 ;
      RECT 3.65 0.925 3.81 1.06 ;
      RECT 3.65 1.68 3.81 2.255 ;
      RECT 3.65 2.545 3.81 2.73 ;
      RECT 3.65 3.99 3.81 4.175 ;
      RECT 3.65 4.465 3.81 5.04 ;
      RECT 3.65 5.66 3.81 5.795 ;
      RECT 3.65 6.085 3.81 6.24 ;
      RECT 4.135 0.635 4.345 0.925 ;
      RECT 4.135 5.795 4.345 6.085 ;
      RECT 4.16 0.22 4.32 0.635 ;
      RECT 4.16 0.925 4.32 1.06 ;
      RECT 4.16 1.68 4.32 3.14 ;
      RECT 4.16 3.58 4.32 5.04 ;
      RECT 4.16 5.66 4.32 5.795 ;
      RECT 4.16 6.085 4.32 6.5 ;
      RECT 4.645 0.635 4.855 0.925 ;
      RECT 4.645 2.255 4.855 2.545 ;
      RECT 4.645 4.175 4.855 4.465 ;
      RECT 4.645 5.795 4.855 6.085 ;
      RECT 4.67 0.48 4.83 0.635 ;
      RECT 4.67 0.925 4.83 1.06 ;
      RECT 4.67 1.68 4.83 2.255 ;
      RECT 4.67 2.545 4.83 2.73 ;
      RECT 4.67 3.99 4.83 4.175 ;
      RECT 4.67 4.465 4.83 5.04 ;
      RECT 4.67 5.66 4.83 5.795 ;
      RECT 4.67 6.085 4.83 6.24 ;
      RECT 5.18 0.22 5.34 1.06 ;
      RECT 5.18 1.68 5.34 3.14 ;
      RECT 5.18 3.58 5.34 5.04 ;
      RECT 5.18 5.66 5.34 6.5 ;
      RECT 5.665 0.635 5.875 0.925 ;
      RECT 5.665 2.255 5.875 2.545 ;
      RECT 5.665 4.175 5.875 4.465 ;
      RECT 5.665 5.795 5.875 6.085 ;
      RECT 5.69 0.48 5.85 0.635 ;
      RECT 5.69 0.925 5.85 1.06 ;
      RECT 5.69 1.68 5.85 2.255 ;
      RECT 5.69 2.545 5.85 2.73 ;
      RECT 5.69 3.99 5.85 4.175 ;
      RECT 5.69 4.465 5.85 5.04 ;
      RECT 5.69 5.66 5.85 5.795 ;
      RECT 5.69 6.085 5.85 6.24 ;
      RECT 6.2 0.22 6.36 1.06 ;
      RECT 6.2 1.68 6.36 3.14 ;
      RECT 6.2 3.58 6.36 5.04 ;
      RECT 6.2 5.66 6.36 6.5 ;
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
      RECT 9.26 0.22 9.42 1.06 ;
      RECT 9.26 1.68 9.42 3.14 ;
      RECT 9.26 3.58 9.42 5.04 ;
      RECT 9.26 5.66 9.42 6.5 ;
    LAYER Metal2 ;
      RECT 0.34 0.105 4.65 0.305 ;
      RECT 0.6 1.105 0.8 1.825 ;
      RECT 0.85 4.175 1.28 4.465 ;
      RECT 1.08 0.635 1.28 4.175 ;
      RECT 1.59 0.635 1.79 1.27 ;
      RECT 1.59 1.27 2.355 1.47 ;
      RECT 1.59 1.47 1.79 2.545 ;
      RECT 2.355 1.225 2.555 1.515 ;
      RECT 2.565 0.68 3.63 0.88 ;
      RECT 2.565 2.3 3.875 2.5 ;
      RECT 2.565 4.22 3.63 4.42 ;
      RECT 2.565 5.84 3.875 6.04 ;
      RECT 2.61 0.635 2.81 0.68 ;
      RECT 2.61 0.88 2.81 0.925 ;
      RECT 2.61 2.255 2.81 2.3 ;
      RECT 2.61 2.5 2.81 2.545 ;
      RECT 2.61 4.175 2.81 4.22 ;
      RECT 2.61 4.42 2.81 4.465 ;
      RECT 2.61 5.795 2.81 5.84 ;
      RECT 2.61 6.04 2.81 6.085 ;
      RECT 3.63 0.635 3.83 2.3 ;
      RECT 3.63 2.5 3.83 2.545 ;
      RECT 3.63 4.175 3.83 5.84 ;
      RECT 3.63 6.04 3.83 6.085 ;
      RECT 3.83 0.68 3.875 0.88 ;
      RECT 3.83 4.22 3.875 4.42 ;
      RECT 4.14 0.635 4.34 6.085 ;
      RECT 4.605 0.68 8.73 0.88 ;
      RECT 4.605 2.3 8.73 2.5 ;
      RECT 4.605 4.22 8.73 4.42 ;
      RECT 4.605 5.84 8.73 6.04 ;
      RECT 4.65 0.105 4.85 0.68 ;
      RECT 4.65 0.88 4.85 2.3 ;
      RECT 4.65 2.5 4.85 2.545 ;
      RECT 4.65 4.175 4.85 4.22 ;
      RECT 4.65 4.42 4.85 4.465 ;
      RECT 4.65 5.795 4.85 5.84 ;
      RECT 4.65 6.04 4.85 6.085 ;
      RECT 5.67 0.635 5.87 0.68 ;
      RECT 5.67 0.88 5.87 0.925 ;
      RECT 5.67 2.255 5.87 2.3 ;
      RECT 5.67 2.5 5.87 2.545 ;
      RECT 5.67 4.175 5.87 4.22 ;
      RECT 5.67 4.42 5.87 4.465 ;
      RECT 5.67 5.795 5.87 5.84 ;
      RECT 5.67 6.04 5.87 6.085 ;
      RECT 6.69 0.635 6.89 0.68 ;
      RECT 6.69 0.88 6.89 0.925 ;
      RECT 6.69 2.255 6.89 2.3 ;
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
      RECT 0.8 1.58 0.845 1.78 ;
  END
END belas_clkdrv_20

END LIBRARY
