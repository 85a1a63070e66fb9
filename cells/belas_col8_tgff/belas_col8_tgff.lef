VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO belas_col8_tgff
  CLASS BLOCK ;
  FOREIGN belas_col8_tgff 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.6 BY 36.96 ;
  SYMMETRY X Y ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.26 0.8 3.46 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 6.62 0.8 6.82 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 9.98 0.8 10.18 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 13.34 0.8 13.54 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 23.42 0.8 23.62 ;
    END
  END D4
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 26.78 0.8 26.98 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 30.14 0.8 30.34 ;
    END
  END D6
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 33.5 0.8 33.7 ;
    END
  END D7
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 16.7 0.8 16.9 ;
    END
  END CK
  PIN Q0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.8 3.26 9.6 3.46 ;
    END
  END Q0
  PIN Q1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.8 6.62 9.6 6.82 ;
    END
  END Q1
  PIN Q2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.8 9.98 9.6 10.18 ;
    END
  END Q2
  PIN Q3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.8 13.34 9.6 13.54 ;
    END
  END Q3
  PIN Q4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.8 23.42 9.6 23.62 ;
    END
  END Q4
  PIN Q5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.8 26.78 9.6 26.98 ;
    END
  END Q5
  PIN Q6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.8 30.14 9.6 30.34 ;
    END
  END Q6
  PIN Q7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.8 33.5 9.6 33.7 ;
    END
  END Q7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 0.62 0 0.82 36.96 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 8.78 0 8.98 36.96 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0 1.46 9.6 1.9 ;
      RECT 0 4.82 8.535 5.26 ;
      RECT 0 8.18 8.535 8.62 ;
      RECT 0 11.54 8.535 11.98 ;
      RECT 0 14.9 9.6 15.34 ;
      RECT 0 18.26 8.24 18.7 ;
      RECT 0 21.62 9.6 22.06 ;
      RECT 0 24.98 8.535 25.42 ;
      RECT 0 28.34 8.535 28.78 ;
      RECT 0 31.7 8.535 32.14 ;
      RECT 0 35.06 9.6 35.5 ;
      RECT 0.13 0.47 9.47 1.46 ;
      RECT 0.13 35.5 9.47 36.49 ;
      RECT 0.315 1.9 0.475 2.71 ;
      RECT 0.315 3.5 0.475 4.82 ;
      RECT 0.315 5.26 0.475 6.58 ;
      RECT 0.315 7.37 0.475 8.18 ;
      RECT 0.315 8.62 0.475 9.43 ;
      RECT 0.315 10.22 0.475 11.54 ;
      RECT 0.315 11.98 0.475 13.3 ;
      RECT 0.315 14.09 0.475 14.9 ;
      RECT 0.315 22.06 0.475 22.87 ;
      RECT 0.315 23.66 0.475 24.98 ;
      RECT 0.315 25.42 0.475 26.74 ;
      RECT 0.315 27.53 0.475 28.34 ;
      RECT 0.315 28.78 0.475 29.59 ;
      RECT 0.315 30.38 0.475 31.7 ;
      RECT 0.315 32.14 0.475 33.46 ;
      RECT 0.315 34.25 0.475 35.06 ;
      RECT 0.545 2.89 0.755 3.32 ;
      RECT 0.545 6.76 0.755 7.19 ;
      RECT 0.545 9.61 0.755 10.04 ;
      RECT 0.545 13.48 0.755 13.91 ;
      RECT 0.545 23.05 0.755 23.48 ;
      RECT 0.545 26.92 0.755 27.35 ;
      RECT 0.545 29.77 0.755 30.2 ;
      RECT 0.545 33.64 0.755 34.07 ;
      RECT 0.825 2.16 0.94 2.71 ;
      RECT 0.825 3.5 0.94 4.38 ;
      RECT 0.825 5.7 0.94 6.58 ;
      RECT 0.825 7.37 1.1 7.92 ;
      RECT 0.825 8.88 0.94 9.43 ;
      RECT 0.825 10.22 0.94 11.1 ;
      RECT 0.825 12.42 0.94 13.3 ;
      RECT 0.825 14.09 1.1 14.64 ;
      RECT 0.825 22.32 0.94 22.87 ;
      RECT 0.825 23.66 0.94 24.54 ;
      RECT 0.825 25.86 0.94 26.74 ;
      RECT 0.825 27.53 1.1 28.08 ;
      RECT 0.825 29.04 0.94 29.59 ;
      RECT 0.825 30.38 0.94 31.26 ;
      RECT 0.825 32.58 0.94 33.46 ;
      RECT 0.825 34.25 1.1 34.8 ;
      RECT 0.94 2.16 1.1 3.58 ;
      RECT 0.94 3.58 1.865 4.38 ;
      RECT 0.94 5.7 1.1 7.37 ;
      RECT 0.94 8.88 1.1 10.3 ;
      RECT 0.94 10.3 1.865 11.1 ;
      RECT 0.94 12.42 1.1 14.09 ;
      RECT 0.94 22.32 1.1 23.74 ;
      RECT 0.94 23.74 1.865 24.54 ;
      RECT 0.94 25.86 1.1 27.53 ;
      RECT 0.94 29.04 1.1 30.46 ;
      RECT 0.94 30.46 1.865 31.26 ;
      RECT 0.94 32.58 1.1 34.25 ;
      RECT 1.1 2.16 1.865 2.66 ;
      RECT 1.1 5.7 1.865 6.5 ;
      RECT 1.1 7.42 1.865 7.92 ;
      RECT 1.1 8.88 1.865 9.38 ;
      RECT 1.1 12.42 1.865 13.22 ;
      RECT 1.1 14.14 1.865 14.64 ;
      RECT 1.1 22.32 1.865 22.82 ;
      RECT 1.1 25.86 1.865 26.66 ;
      RECT 1.1 27.58 1.865 28.08 ;
      RECT 1.1 29.04 1.865 29.54 ;
      RECT 1.1 32.58 1.865 33.38 ;
      RECT 1.1 34.3 1.865 34.8 ;
      RECT 1.28 2.84 1.71 3.05 ;
      RECT 1.28 7.03 1.71 7.24 ;
      RECT 1.28 9.56 1.71 9.77 ;
      RECT 1.28 13.75 1.71 13.96 ;
      RECT 1.28 23 1.71 23.21 ;
      RECT 1.28 27.19 1.71 27.4 ;
      RECT 1.28 29.72 1.71 29.93 ;
      RECT 1.28 33.91 1.71 34.12 ;
      RECT 1.825 3.19 2.545 3.4 ;
      RECT 1.825 6.68 2.545 6.89 ;
      RECT 1.825 9.91 2.545 10.12 ;
      RECT 1.825 13.4 2.545 13.61 ;
      RECT 1.825 23.35 2.545 23.56 ;
      RECT 1.825 26.84 2.545 27.05 ;
      RECT 1.825 30.07 2.545 30.28 ;
      RECT 1.825 33.56 2.545 33.77 ;
      RECT 2.215 2.16 2.715 2.66 ;
      RECT 2.215 3.58 2.715 4.38 ;
      RECT 2.215 5.7 2.715 6.5 ;
      RECT 2.215 7.42 2.715 7.92 ;
      RECT 2.215 8.88 2.715 9.38 ;
      RECT 2.215 10.3 2.715 11.1 ;
      RECT 2.215 12.42 2.715 13.22 ;
      RECT 2.215 14.14 2.715 14.64 ;
      RECT 2.215 22.32 2.715 22.82 ;
      RECT 2.215 23.74 2.715 24.54 ;
      RECT 2.215 25.86 2.715 26.66 ;
      RECT 2.215 27.58 2.715 28.08 ;
      RECT 2.215 29.04 2.715 29.54 ;
      RECT 2.215 30.46 2.715 31.26 ;
      RECT 2.215 32.58 2.715 33.38 ;
      RECT 2.215 34.3 2.715 34.8 ;
      RECT 2.385 2.84 2.545 3.19 ;
      RECT 2.385 6.89 2.545 7.24 ;
      RECT 2.385 9.56 2.545 9.91 ;
      RECT 2.385 13.61 2.545 13.96 ;
      RECT 2.385 23 2.545 23.35 ;
      RECT 2.385 27.05 2.545 27.4 ;
      RECT 2.385 29.72 2.545 30.07 ;
      RECT 2.385 33.77 2.545 34.12 ;
      RECT 2.545 2.84 3.02 3 ;
      RECT 2.545 7.08 3.02 7.24 ;
      RECT 2.545 9.56 3.02 9.72 ;
      RECT 2.545 13.8 3.02 13.96 ;
      RECT 2.545 23 3.02 23.16 ;
      RECT 2.545 27.24 3.02 27.4 ;
      RECT 2.545 29.72 3.02 29.88 ;
      RECT 2.545 33.96 3.02 34.12 ;
      RECT 2.97 18.7 3.13 18.98 ;
      RECT 3.05 16.36 3.405 16.62 ;
      RECT 3.065 2.16 3.565 2.66 ;
      RECT 3.065 3.58 3.565 4.38 ;
      RECT 3.065 5.7 3.565 6.5 ;
      RECT 3.065 7.42 3.565 7.92 ;
      RECT 3.065 8.88 3.565 9.38 ;
      RECT 3.065 10.3 3.565 11.1 ;
      RECT 3.065 12.42 3.565 13.22 ;
      RECT 3.065 14.14 3.565 14.64 ;
      RECT 3.065 22.32 3.565 22.82 ;
      RECT 3.065 23.74 3.565 24.54 ;
      RECT 3.065 25.86 3.565 26.66 ;
      RECT 3.065 27.58 3.565 28.08 ;
      RECT 3.065 29.04 3.565 29.54 ;
      RECT 3.065 30.46 3.565 31.26 ;
      RECT 3.065 32.58 3.565 33.38 ;
      RECT 3.065 34.3 3.565 34.8 ;
      RECT 3.14 15.34 3.3 16.18 ;
      RECT 3.14 16.8 3.3 18.26 ;
      RECT 3.235 2.66 3.395 3.58 ;
      RECT 3.235 6.5 3.395 7.42 ;
      RECT 3.235 9.38 3.395 10.3 ;
      RECT 3.235 13.22 3.395 14.14 ;
      RECT 3.235 22.82 3.395 23.74 ;
      RECT 3.235 26.66 3.395 27.58 ;
      RECT 3.235 29.54 3.395 30.46 ;
      RECT 3.235 33.38 3.395 34.3 ;
      RECT 3.395 19.295 3.605 19.585 ;
      RECT 3.42 19.585 3.58 21.18 ;
      RECT 3.585 16.36 4.575 16.62 ;
      RECT 3.625 15.755 3.835 16.045 ;
      RECT 3.625 17.375 3.835 17.665 ;
      RECT 3.635 3.12 3.965 3.4 ;
      RECT 3.635 6.68 3.965 6.96 ;
      RECT 3.635 9.84 3.965 10.12 ;
      RECT 3.635 13.4 3.965 13.68 ;
      RECT 3.635 23.28 3.965 23.56 ;
      RECT 3.635 26.84 3.965 27.12 ;
      RECT 3.635 30 3.965 30.28 ;
      RECT 3.635 33.56 3.965 33.84 ;
      RECT 3.65 15.6 3.81 15.755 ;
      RECT 3.65 16.045 3.81 16.18 ;
      RECT 3.65 16.8 3.81 17.375 ;
      RECT 3.65 17.665 3.81 17.85 ;
      RECT 3.915 1.9 4.075 2.66 ;
      RECT 3.915 3.58 4.075 4.82 ;
      RECT 3.915 5.26 4.075 6.5 ;
      RECT 3.915 7.42 4.075 8.18 ;
      RECT 3.915 8.62 4.075 9.38 ;
      RECT 3.915 10.3 4.075 11.54 ;
      RECT 3.915 11.98 4.075 13.22 ;
      RECT 3.915 14.14 4.075 14.9 ;
      RECT 3.915 22.06 4.075 22.82 ;
      RECT 3.915 23.74 4.075 24.98 ;
      RECT 3.915 25.42 4.075 26.66 ;
      RECT 3.915 27.58 4.075 28.34 ;
      RECT 3.915 28.78 4.075 29.54 ;
      RECT 3.915 30.46 4.075 31.7 ;
      RECT 3.915 32.14 4.075 33.38 ;
      RECT 3.915 34.3 4.075 35.06 ;
      RECT 3.93 19.36 4.09 21.18 ;
      RECT 4.09 20.34 5.21 20.6 ;
      RECT 4.135 15.755 4.345 16.045 ;
      RECT 4.135 17.375 4.345 17.665 ;
      RECT 4.145 2.84 4.355 3.27 ;
      RECT 4.145 6.81 4.355 7.24 ;
      RECT 4.145 9.56 4.355 9.99 ;
      RECT 4.145 13.53 4.355 13.96 ;
      RECT 4.145 23 4.355 23.43 ;
      RECT 4.145 26.97 4.355 27.4 ;
      RECT 4.145 29.72 4.355 30.15 ;
      RECT 4.145 33.69 4.355 34.12 ;
      RECT 4.16 15.6 4.32 15.755 ;
      RECT 4.16 16.045 4.32 16.18 ;
      RECT 4.16 16.8 4.32 17.375 ;
      RECT 4.16 17.665 4.32 17.85 ;
      RECT 4.3 21.34 4.46 21.62 ;
      RECT 4.425 2.16 5.465 2.66 ;
      RECT 4.425 3.58 5.465 4.38 ;
      RECT 4.425 5.7 5.465 6.5 ;
      RECT 4.425 7.42 5.465 7.92 ;
      RECT 4.425 8.88 5.465 9.38 ;
      RECT 4.425 10.3 5.465 11.1 ;
      RECT 4.425 12.42 5.465 13.22 ;
      RECT 4.425 14.14 5.465 14.64 ;
      RECT 4.425 22.32 5.465 22.82 ;
      RECT 4.425 23.74 5.465 24.54 ;
      RECT 4.425 25.86 5.465 26.66 ;
      RECT 4.425 27.58 5.465 28.08 ;
      RECT 4.425 29.04 5.465 29.54 ;
      RECT 4.425 30.46 5.465 31.26 ;
      RECT 4.425 32.58 5.465 33.38 ;
      RECT 4.425 34.3 5.465 34.8 ;
      RECT 4.54 2.66 4.7 3.58 ;
      RECT 4.54 6.5 4.7 7.42 ;
      RECT 4.54 9.38 4.7 10.3 ;
      RECT 4.54 13.22 4.7 14.14 ;
      RECT 4.54 22.82 4.7 23.74 ;
      RECT 4.54 26.66 4.7 27.58 ;
      RECT 4.54 29.54 4.7 30.46 ;
      RECT 4.54 33.38 4.7 34.3 ;
      RECT 4.67 15.34 4.83 16.18 ;
      RECT 4.67 16.8 4.83 18.26 ;
      RECT 4.67 18.7 4.83 20.16 ;
      RECT 4.67 20.78 4.83 21.62 ;
      RECT 4.86 16.36 5.21 16.62 ;
      RECT 4.88 2.84 5.31 3.05 ;
      RECT 4.88 7.03 5.31 7.24 ;
      RECT 4.88 9.56 5.31 9.77 ;
      RECT 4.88 13.75 5.31 13.96 ;
      RECT 4.88 23 5.31 23.21 ;
      RECT 4.88 27.19 5.31 27.4 ;
      RECT 4.88 29.72 5.31 29.93 ;
      RECT 4.88 33.91 5.31 34.12 ;
      RECT 5.155 15.755 5.365 16.045 ;
      RECT 5.155 17.375 5.365 17.665 ;
      RECT 5.155 19.295 5.365 19.585 ;
      RECT 5.155 20.915 5.365 21.205 ;
      RECT 5.18 15.6 5.34 15.755 ;
      RECT 5.18 16.045 5.34 16.18 ;
      RECT 5.18 16.8 5.34 17.375 ;
      RECT 5.18 17.665 5.34 17.85 ;
      RECT 5.18 19.11 5.34 19.295 ;
      RECT 5.18 19.585 5.34 20.16 ;
      RECT 5.18 20.78 5.34 20.915 ;
      RECT 5.18 21.205 5.34 21.36 ;
      RECT 5.425 3.19 6.145 3.4 ;
      RECT 5.425 6.68 6.145 6.89 ;
      RECT 5.425 9.91 6.145 10.12 ;
      RECT 5.425 13.4 6.145 13.61 ;
      RECT 5.425 23.35 6.145 23.56 ;
      RECT 5.425 26.84 6.145 27.05 ;
      RECT 5.425 30.07 6.145 30.28 ;
      RECT 5.425 33.56 6.145 33.77 ;
      RECT 5.625 16.36 8.655 16.62 ;
      RECT 5.625 20.34 8.655 20.6 ;
      RECT 5.69 15.34 5.85 16.18 ;
      RECT 5.69 16.8 5.85 18.26 ;
      RECT 5.69 18.7 5.85 20.16 ;
      RECT 5.69 20.78 5.85 21.62 ;
      RECT 5.815 2.16 6.315 2.66 ;
      RECT 5.815 3.58 6.315 4.38 ;
      RECT 5.815 5.7 6.315 6.5 ;
      RECT 5.815 7.42 6.315 7.92 ;
      RECT 5.815 8.88 6.315 9.38 ;
      RECT 5.815 10.3 6.315 11.1 ;
      RECT 5.815 12.42 6.315 13.22 ;
      RECT 5.815 14.14 6.315 14.64 ;
      RECT 5.815 22.32 6.315 22.82 ;
      RECT 5.815 23.74 6.315 24.54 ;
      RECT 5.815 25.86 6.315 26.66 ;
      RECT 5.815 27.58 6.315 28.08 ;
      RECT 5.815 29.04 6.315 29.54 ;
      RECT 5.815 30.46 6.315 31.26 ;
      RECT 5.815 32.58 6.315 33.38 ;
      RECT 5.815 34.3 6.315 34.8 ;
      RECT 5.985 2.84 6.145 3.19 ;
      RECT 5.985 6.89 6.145 7.24 ;
      RECT 5.985 9.56 6.145 9.91 ;
      RECT 5.985 13.61 6.145 13.96 ;
      RECT 5.985 23 6.145 23.35 ;
      RECT 5.985 27.05 6.145 27.4 ;
      RECT 5.985 29.72 6.145 30.07 ;
      RECT 5.985 33.77 6.145 34.12 ;
      RECT 6.145 2.84 6.62 3 ;
      RECT 6.145 7.08 6.62 7.24 ;
      RECT 6.145 9.56 6.62 9.72 ;
      RECT 6.145 13.8 6.62 13.96 ;
      RECT 6.145 23 6.62 23.16 ;
      RECT 6.145 27.24 6.62 27.4 ;
      RECT 6.145 29.72 6.62 29.88 ;
      RECT 6.145 33.96 6.62 34.12 ;
      RECT 6.175 15.755 6.385 16.045 ;
      RECT 6.175 20.915 6.385 21.205 ;
      RECT 6.2 15.34 6.36 15.755 ;
      RECT 6.2 16.045 6.36 16.18 ;
      RECT 6.2 16.8 6.36 18.26 ;
      RECT 6.2 18.7 6.36 20.16 ;
      RECT 6.2 20.78 6.36 20.915 ;
      RECT 6.2 21.205 6.36 21.62 ;
      RECT 6.665 2.16 7.165 2.66 ;
      RECT 6.665 3.58 7.165 4.38 ;
      RECT 6.665 5.7 7.165 6.5 ;
      RECT 6.665 7.42 7.165 7.92 ;
      RECT 6.665 8.88 7.165 9.38 ;
      RECT 6.665 10.3 7.165 11.1 ;
      RECT 6.665 12.42 7.165 13.22 ;
      RECT 6.665 14.14 7.165 14.64 ;
      RECT 6.665 22.32 7.165 22.82 ;
      RECT 6.665 23.74 7.165 24.54 ;
      RECT 6.665 25.86 7.165 26.66 ;
      RECT 6.665 27.58 7.165 28.08 ;
      RECT 6.665 29.04 7.165 29.54 ;
      RECT 6.665 30.46 7.165 31.26 ;
      RECT 6.665 32.58 7.165 33.38 ;
      RECT 6.665 34.3 7.165 34.8 ;
      RECT 6.685 15.755 6.895 16.045 ;
      RECT 6.685 17.375 6.895 17.665 ;
      RECT 6.685 19.295 6.895 19.585 ;
      RECT 6.685 20.915 6.895 21.205 ;
      RECT 6.71 15.6 6.87 15.755 ;
      RECT 6.71 16.045 6.87 16.18 ;
      RECT 6.71 16.8 6.87 17.375 ;
      RECT 6.71 17.665 6.87 17.85 ;
      RECT 6.71 19.11 6.87 19.295 ;
      RECT 6.71 19.585 6.87 20.16 ;
      RECT 6.71 20.78 6.87 20.915 ;
      RECT 6.71 21.205 6.87 21.36 ;
      RECT 6.835 2.66 6.995 3.58 ;
      RECT 6.835 6.5 6.995 7.42 ;
      RECT 6.835 9.38 6.995 10.3 ;
      RECT 6.835 13.22 6.995 14.14 ;
      RECT 6.835 22.82 6.995 23.74 ;
      RECT 6.835 26.66 6.995 27.58 ;
      RECT 6.835 29.54 6.995 30.46 ;
      RECT 6.835 33.38 6.995 34.3 ;
      RECT 7.22 15.34 7.38 16.18 ;
      RECT 7.22 16.8 7.38 18.26 ;
      RECT 7.22 18.7 7.38 20.16 ;
      RECT 7.22 20.78 7.38 21.62 ;
      RECT 7.38 2.84 9.045 3 ;
      RECT 7.38 7.08 9.045 7.24 ;
      RECT 7.38 9.56 9.045 9.72 ;
      RECT 7.38 13.8 9.045 13.96 ;
      RECT 7.38 23 9.045 23.16 ;
      RECT 7.38 27.24 9.045 27.4 ;
      RECT 7.38 29.72 9.045 29.88 ;
      RECT 7.38 33.96 9.045 34.12 ;
      RECT 7.515 1.9 7.675 2.66 ;
      RECT 7.515 3.58 7.675 4.82 ;
      RECT 7.515 5.26 7.675 6.5 ;
      RECT 7.515 7.42 7.675 8.18 ;
      RECT 7.515 8.62 7.675 9.38 ;
      RECT 7.515 10.3 7.675 11.54 ;
      RECT 7.515 11.98 7.675 13.22 ;
      RECT 7.515 14.14 7.675 14.9 ;
      RECT 7.515 22.06 7.675 22.82 ;
      RECT 7.515 23.74 7.675 24.98 ;
      RECT 7.515 25.42 7.675 26.66 ;
      RECT 7.515 27.58 7.675 28.34 ;
      RECT 7.515 28.78 7.675 29.54 ;
      RECT 7.515 30.46 7.675 31.7 ;
      RECT 7.515 32.14 7.675 33.38 ;
      RECT 7.515 34.3 7.675 35.06 ;
      RECT 7.705 15.755 7.915 16.045 ;
      RECT 7.705 17.375 7.915 17.665 ;
      RECT 7.705 19.295 7.915 19.585 ;
      RECT 7.705 20.915 7.915 21.205 ;
      RECT 7.73 15.6 7.89 15.755 ;
      RECT 7.73 16.045 7.89 16.18 ;
      RECT 7.73 16.8 7.89 17.375 ;
      RECT 7.73 17.665 7.89 17.85 ;
      RECT 7.73 19.11 7.89 19.295 ;
      RECT 7.73 19.585 7.89 20.16 ;
      RECT 7.73 20.78 7.89 20.915 ;
      RECT 7.73 21.205 7.89 21.36 ;
      RECT 8 2.265 8.21 2.555 ;
      RECT 8 3.61 8.025 3.9 ;
      RECT 8 6.18 8.21 6.47 ;
      RECT 8 7.525 8.21 7.815 ;
      RECT 8 8.985 8.21 9.275 ;
      RECT 8 10.33 8.025 10.62 ;
      RECT 8 12.9 8.21 13.19 ;
      RECT 8 14.245 8.21 14.535 ;
      RECT 8 22.425 8.21 22.715 ;
      RECT 8 23.77 8.025 24.06 ;
      RECT 8 26.34 8.21 26.63 ;
      RECT 8 27.685 8.21 27.975 ;
      RECT 8 29.145 8.21 29.435 ;
      RECT 8 30.49 8.025 30.78 ;
      RECT 8 33.06 8.21 33.35 ;
      RECT 8 34.405 8.21 34.695 ;
      RECT 8.025 2.16 8.185 2.265 ;
      RECT 8.025 2.555 8.185 2.66 ;
      RECT 8.025 3.58 8.185 4.38 ;
      RECT 8.025 5.7 8.185 6.18 ;
      RECT 8.025 6.47 8.185 6.5 ;
      RECT 8.025 7.42 8.185 7.525 ;
      RECT 8.025 7.815 8.185 7.92 ;
      RECT 8.025 8.88 8.185 8.985 ;
      RECT 8.025 9.275 8.185 9.38 ;
      RECT 8.025 10.3 8.185 11.1 ;
      RECT 8.025 12.42 8.185 12.9 ;
      RECT 8.025 13.19 8.185 13.22 ;
      RECT 8.025 14.14 8.185 14.245 ;
      RECT 8.025 14.535 8.185 14.64 ;
      RECT 8.025 22.32 8.185 22.425 ;
      RECT 8.025 22.715 8.185 22.82 ;
      RECT 8.025 23.74 8.185 24.54 ;
      RECT 8.025 25.86 8.185 26.34 ;
      RECT 8.025 26.63 8.185 26.66 ;
      RECT 8.025 27.58 8.185 27.685 ;
      RECT 8.025 27.975 8.185 28.08 ;
      RECT 8.025 29.04 8.185 29.145 ;
      RECT 8.025 29.435 8.185 29.54 ;
      RECT 8.025 30.46 8.185 31.26 ;
      RECT 8.025 32.58 8.185 33.06 ;
      RECT 8.025 33.35 8.185 33.38 ;
      RECT 8.025 34.3 8.185 34.405 ;
      RECT 8.025 34.695 8.185 34.8 ;
      RECT 8.185 3.61 8.21 3.9 ;
      RECT 8.185 10.33 8.21 10.62 ;
      RECT 8.185 23.77 8.21 24.06 ;
      RECT 8.185 30.49 8.21 30.78 ;
      RECT 8.24 15.34 8.4 16.18 ;
      RECT 8.24 16.8 8.4 20.16 ;
      RECT 8.24 20.78 8.4 21.62 ;
      RECT 8.385 3.19 8.815 3.4 ;
      RECT 8.385 6.68 8.815 6.89 ;
      RECT 8.385 9.91 8.815 10.12 ;
      RECT 8.385 13.4 8.815 13.61 ;
      RECT 8.385 23.35 8.815 23.56 ;
      RECT 8.385 26.84 8.815 27.05 ;
      RECT 8.385 30.07 8.815 30.28 ;
      RECT 8.385 33.56 8.815 33.77 ;
      RECT 8.4 18.26 9.6 18.7 ;
      RECT 8.535 1.9 8.695 2.66 ;
      RECT 8.535 3.58 8.695 6.5 ;
      RECT 8.535 7.42 8.695 9.38 ;
      RECT 8.535 10.3 8.695 13.22 ;
      RECT 8.535 14.14 8.695 14.9 ;
      RECT 8.535 22.06 8.695 22.82 ;
      RECT 8.535 23.74 8.695 26.66 ;
      RECT 8.535 27.58 8.695 29.54 ;
      RECT 8.535 30.46 8.695 33.38 ;
      RECT 8.535 34.3 8.695 35.06 ;
      RECT 8.695 4.82 9.6 5.26 ;
      RECT 8.695 8.18 9.6 8.62 ;
      RECT 8.695 11.54 9.6 11.98 ;
      RECT 8.695 24.98 9.6 25.42 ;
      RECT 8.695 28.34 9.6 28.78 ;
      RECT 8.695 31.7 9.6 32.14 ;
      RECT 8.725 15.755 8.935 16.045 ;
      RECT 8.725 17.375 8.935 17.665 ;
      RECT 8.725 19.295 8.935 19.585 ;
      RECT 8.725 20.915 8.935 21.205 ;
      RECT 8.75 15.6 8.91 15.755 ;
      RECT 8.75 16.045 8.91 16.18 ;
      RECT 8.75 16.8 8.91 17.375 ;
      RECT 8.75 17.665 8.91 17.85 ;
      RECT 8.75 19.11 8.91 19.295 ;
      RECT 8.75 19.585 8.91 20.16 ;
      RECT 8.75 20.78 8.91 20.915 ;
      RECT 8.75 21.205 8.91 21.36 ;
      RECT 9.045 2.16 9.205 4.38 ;
      RECT 9.045 5.7 9.205 7.92 ;
      RECT 9.045 8.88 9.205 11.1 ;
      RECT 9.045 12.42 9.205 14.64 ;
      RECT 9.045 22.32 9.205 24.54 ;
      RECT 9.045 25.86 9.205 28.08 ;
      RECT 9.045 29.04 9.205 31.26 ;
      RECT 9.045 32.58 9.205 34.8 ;
    LAYER Metal2 ;
      RECT 0.14 1.68 0.34 1.985 ;
      RECT 0.14 1.985 0.34 8.095 ;
      RECT 0.14 8.095 0.34 8.505 ;
      RECT 0.14 8.505 4.995 8.705 ;
      RECT 0.14 8.705 0.34 14.815 ;
      RECT 0.14 14.815 0.34 15.425 ;
      RECT 0.14 15.425 0.34 21.945 ;
      RECT 0.14 21.945 4.995 22.145 ;
      RECT 0.14 22.145 0.34 28.255 ;
      RECT 0.14 28.255 0.34 28.665 ;
      RECT 0.14 28.665 4.995 28.865 ;
      RECT 0.14 28.865 0.34 34.975 ;
      RECT 0.14 34.975 0.34 35.28 ;
      RECT 0.34 1.785 4.995 1.985 ;
      RECT 0.34 8.095 4.995 8.295 ;
      RECT 0.34 14.815 4.995 15.015 ;
      RECT 0.34 15.225 6.69 15.425 ;
      RECT 0.34 28.255 4.995 28.455 ;
      RECT 0.34 34.975 4.995 35.175 ;
      RECT 0.55 2.78 0.75 3.505 ;
      RECT 0.55 6.575 0.75 7.3 ;
      RECT 0.55 9.5 0.75 10.225 ;
      RECT 0.55 13.295 0.75 14.02 ;
      RECT 0.55 22.94 0.75 23.665 ;
      RECT 0.55 26.735 0.75 27.46 ;
      RECT 0.55 29.66 0.75 30.385 ;
      RECT 0.55 33.455 0.75 34.18 ;
      RECT 0.62 4.68 0.82 5.4 ;
      RECT 0.62 11.4 0.82 12.12 ;
      RECT 0.62 18.12 0.82 18.84 ;
      RECT 0.62 24.84 0.82 25.56 ;
      RECT 0.62 31.56 0.82 32.28 ;
      RECT 1.395 2.8 1.595 4.735 ;
      RECT 1.395 4.735 9.26 4.935 ;
      RECT 1.395 5.145 9.26 5.345 ;
      RECT 1.395 5.345 1.595 7.28 ;
      RECT 1.395 9.52 1.595 11.455 ;
      RECT 1.395 11.455 9.26 11.655 ;
      RECT 1.395 11.865 9.26 12.065 ;
      RECT 1.395 12.065 1.595 14 ;
      RECT 1.395 22.96 1.595 24.895 ;
      RECT 1.395 24.895 9.26 25.095 ;
      RECT 1.395 25.305 9.26 25.505 ;
      RECT 1.395 25.505 1.595 27.44 ;
      RECT 1.395 29.68 1.595 31.615 ;
      RECT 1.395 31.615 9.26 31.815 ;
      RECT 1.395 32.025 9.26 32.225 ;
      RECT 1.395 32.225 1.595 34.16 ;
      RECT 1.94 1.985 2.14 3.44 ;
      RECT 1.94 6.64 2.14 8.095 ;
      RECT 1.94 8.705 2.14 10.16 ;
      RECT 1.94 13.36 2.14 14.815 ;
      RECT 1.94 22.145 2.14 23.6 ;
      RECT 1.94 26.8 2.14 28.255 ;
      RECT 1.94 28.865 2.14 30.32 ;
      RECT 1.94 33.52 2.14 34.975 ;
      RECT 2.365 2.265 2.565 2.31 ;
      RECT 2.365 2.31 4.15 2.51 ;
      RECT 2.365 2.51 2.565 3.9 ;
      RECT 2.365 6.18 2.565 7.57 ;
      RECT 2.365 7.57 4.15 7.77 ;
      RECT 2.365 7.77 2.565 7.815 ;
      RECT 2.365 8.985 2.565 9.03 ;
      RECT 2.365 9.03 4.15 9.23 ;
      RECT 2.365 9.23 2.565 10.62 ;
      RECT 2.365 12.9 2.565 14.29 ;
      RECT 2.365 14.29 4.15 14.49 ;
      RECT 2.365 14.49 2.565 14.535 ;
      RECT 2.365 22.425 2.565 22.47 ;
      RECT 2.365 22.47 4.15 22.67 ;
      RECT 2.365 22.67 2.565 24.06 ;
      RECT 2.365 26.34 2.565 27.73 ;
      RECT 2.365 27.73 4.15 27.93 ;
      RECT 2.365 27.93 2.565 27.975 ;
      RECT 2.365 29.145 2.565 29.19 ;
      RECT 2.365 29.19 4.15 29.39 ;
      RECT 2.365 29.39 2.565 30.78 ;
      RECT 2.365 33.06 2.565 34.45 ;
      RECT 2.365 34.45 4.15 34.65 ;
      RECT 2.365 34.65 2.565 34.695 ;
      RECT 3.15 16.225 3.35 16.945 ;
      RECT 3.4 19.295 3.83 19.585 ;
      RECT 3.63 15.755 3.83 19.295 ;
      RECT 3.64 4.13 3.685 4.33 ;
      RECT 3.64 5.75 4.765 5.95 ;
      RECT 3.64 10.85 3.685 11.05 ;
      RECT 3.64 12.47 4.765 12.67 ;
      RECT 3.64 24.29 3.685 24.49 ;
      RECT 3.64 25.91 4.765 26.11 ;
      RECT 3.64 31.01 3.685 31.21 ;
      RECT 3.64 32.63 4.765 32.83 ;
      RECT 3.685 3.15 3.885 4.375 ;
      RECT 3.685 5.705 3.885 5.75 ;
      RECT 3.685 5.95 3.885 6.93 ;
      RECT 3.685 9.87 3.885 11.095 ;
      RECT 3.685 12.425 3.885 12.47 ;
      RECT 3.685 12.67 3.885 13.65 ;
      RECT 3.685 23.31 3.885 24.535 ;
      RECT 3.685 25.865 3.885 25.91 ;
      RECT 3.685 26.11 3.885 27.09 ;
      RECT 3.685 30.03 3.885 31.255 ;
      RECT 3.685 32.585 3.885 32.63 ;
      RECT 3.685 32.83 3.885 33.81 ;
      RECT 3.885 4.13 4.765 4.33 ;
      RECT 3.885 10.85 4.765 11.05 ;
      RECT 3.885 24.29 4.765 24.49 ;
      RECT 3.885 31.01 4.765 31.21 ;
      RECT 4.14 15.755 4.34 16.39 ;
      RECT 4.14 16.39 4.905 16.59 ;
      RECT 4.14 16.59 4.34 17.665 ;
      RECT 4.15 2.265 4.35 3.16 ;
      RECT 4.15 6.92 4.35 7.815 ;
      RECT 4.15 8.985 4.35 9.88 ;
      RECT 4.15 13.64 4.35 14.535 ;
      RECT 4.15 22.425 4.35 23.32 ;
      RECT 4.15 27.08 4.35 27.975 ;
      RECT 4.15 29.145 4.35 30.04 ;
      RECT 4.15 33.8 4.35 34.695 ;
      RECT 4.35 2.31 4.395 2.51 ;
      RECT 4.35 7.57 4.395 7.77 ;
      RECT 4.35 9.03 4.395 9.23 ;
      RECT 4.35 14.29 4.395 14.49 ;
      RECT 4.35 22.47 4.395 22.67 ;
      RECT 4.35 27.73 4.395 27.93 ;
      RECT 4.35 29.19 4.395 29.39 ;
      RECT 4.35 34.45 4.395 34.65 ;
      RECT 4.905 16.345 5.105 16.635 ;
      RECT 4.995 1.785 5.195 3.09 ;
      RECT 4.995 6.99 5.195 8.295 ;
      RECT 4.995 8.505 5.195 9.81 ;
      RECT 4.995 13.71 5.195 15.015 ;
      RECT 4.995 21.945 5.195 23.25 ;
      RECT 4.995 27.15 5.195 28.455 ;
      RECT 4.995 28.665 5.195 29.97 ;
      RECT 4.995 33.87 5.195 35.175 ;
      RECT 5.115 15.8 5.67 16 ;
      RECT 5.115 17.42 5.915 17.62 ;
      RECT 5.115 19.34 5.67 19.54 ;
      RECT 5.115 20.96 5.915 21.16 ;
      RECT 5.16 15.755 5.36 15.8 ;
      RECT 5.16 16 5.36 16.045 ;
      RECT 5.16 17.375 5.36 17.42 ;
      RECT 5.16 17.62 5.36 17.665 ;
      RECT 5.16 19.295 5.36 19.34 ;
      RECT 5.16 19.54 5.36 19.585 ;
      RECT 5.16 20.915 5.36 20.96 ;
      RECT 5.16 21.16 5.36 21.205 ;
      RECT 5.54 3.15 5.74 4.735 ;
      RECT 5.54 5.345 5.74 6.93 ;
      RECT 5.54 9.87 5.74 11.455 ;
      RECT 5.54 12.065 5.74 13.65 ;
      RECT 5.54 23.31 5.74 24.895 ;
      RECT 5.54 25.505 5.74 27.09 ;
      RECT 5.54 30.03 5.74 31.615 ;
      RECT 5.54 32.225 5.74 33.81 ;
      RECT 5.67 15.755 5.87 17.42 ;
      RECT 5.67 17.62 5.87 17.665 ;
      RECT 5.67 19.295 5.87 20.96 ;
      RECT 5.67 21.16 5.87 21.205 ;
      RECT 5.87 15.8 5.915 16 ;
      RECT 5.87 19.34 5.915 19.54 ;
      RECT 5.965 2.265 6.165 4.13 ;
      RECT 5.965 4.13 8.5 4.33 ;
      RECT 5.965 4.33 6.165 4.375 ;
      RECT 5.965 5.705 6.165 5.75 ;
      RECT 5.965 5.75 8.5 5.95 ;
      RECT 5.965 5.95 6.165 7.815 ;
      RECT 5.965 8.985 6.165 10.85 ;
      RECT 5.965 10.85 8.5 11.05 ;
      RECT 5.965 11.05 6.165 11.095 ;
      RECT 5.965 12.425 6.165 12.47 ;
      RECT 5.965 12.47 8.5 12.67 ;
      RECT 5.965 12.67 6.165 14.535 ;
      RECT 5.965 22.425 6.165 24.29 ;
      RECT 5.965 24.29 8.5 24.49 ;
      RECT 5.965 24.49 6.165 24.535 ;
      RECT 5.965 25.865 6.165 25.91 ;
      RECT 5.965 25.91 8.5 26.11 ;
      RECT 5.965 26.11 6.165 27.975 ;
      RECT 5.965 29.145 6.165 31.01 ;
      RECT 5.965 31.01 8.5 31.21 ;
      RECT 5.965 31.21 6.165 31.255 ;
      RECT 5.965 32.585 6.165 32.63 ;
      RECT 5.965 32.63 8.5 32.83 ;
      RECT 5.965 32.83 6.165 34.695 ;
      RECT 6.18 15.755 6.38 21.205 ;
      RECT 6.645 15.8 8.73 16 ;
      RECT 6.645 17.42 8.73 17.62 ;
      RECT 6.645 19.34 9.26 19.54 ;
      RECT 6.645 20.96 9.26 21.16 ;
      RECT 6.69 15.225 6.89 15.8 ;
      RECT 6.69 16 6.89 17.42 ;
      RECT 6.69 17.62 6.89 17.665 ;
      RECT 6.69 19.295 6.89 19.34 ;
      RECT 6.69 19.54 6.89 19.585 ;
      RECT 6.69 20.915 6.89 20.96 ;
      RECT 6.69 21.16 6.89 21.205 ;
      RECT 6.77 2.31 8.005 2.51 ;
      RECT 6.77 7.57 8.25 7.77 ;
      RECT 6.77 9.03 8.005 9.23 ;
      RECT 6.77 14.29 8.25 14.49 ;
      RECT 6.77 22.47 8.005 22.67 ;
      RECT 6.77 27.73 8.25 27.93 ;
      RECT 6.77 29.19 8.005 29.39 ;
      RECT 6.77 34.45 8.25 34.65 ;
      RECT 7.71 15.755 7.91 15.8 ;
      RECT 7.71 16 7.91 16.045 ;
      RECT 7.71 17.375 7.91 17.42 ;
      RECT 7.71 17.62 7.91 17.665 ;
      RECT 7.71 19.295 7.91 19.34 ;
      RECT 7.71 19.54 7.91 19.585 ;
      RECT 7.71 20.915 7.91 20.96 ;
      RECT 7.71 21.16 7.91 21.205 ;
      RECT 8.005 2.265 8.205 3.9 ;
      RECT 8.005 6.18 8.205 7.57 ;
      RECT 8.005 7.77 8.205 7.815 ;
      RECT 8.005 8.985 8.205 10.62 ;
      RECT 8.005 12.9 8.205 14.29 ;
      RECT 8.005 14.49 8.205 14.535 ;
      RECT 8.005 22.425 8.205 24.06 ;
      RECT 8.005 26.34 8.205 27.73 ;
      RECT 8.005 27.93 8.205 27.975 ;
      RECT 8.005 29.145 8.205 30.78 ;
      RECT 8.005 33.06 8.205 34.45 ;
      RECT 8.005 34.65 8.205 34.695 ;
      RECT 8.205 2.31 8.25 2.51 ;
      RECT 8.205 9.03 8.25 9.23 ;
      RECT 8.205 22.47 8.25 22.67 ;
      RECT 8.205 29.19 8.25 29.39 ;
      RECT 8.5 3.15 8.7 4.375 ;
      RECT 8.5 5.705 8.7 6.93 ;
      RECT 8.5 9.87 8.7 11.095 ;
      RECT 8.5 12.425 8.7 13.65 ;
      RECT 8.5 23.31 8.7 24.535 ;
      RECT 8.5 25.865 8.7 27.09 ;
      RECT 8.5 30.03 8.7 31.255 ;
      RECT 8.5 32.585 8.7 33.81 ;
      RECT 8.7 4.13 8.745 4.33 ;
      RECT 8.7 5.75 8.745 5.95 ;
      RECT 8.7 10.85 8.745 11.05 ;
      RECT 8.7 12.47 8.745 12.67 ;
      RECT 8.7 24.29 8.745 24.49 ;
      RECT 8.7 25.91 8.745 26.11 ;
      RECT 8.7 31.01 8.745 31.21 ;
      RECT 8.7 32.63 8.745 32.83 ;
      RECT 8.73 15.755 8.93 16.045 ;
      RECT 8.73 17.375 8.93 17.665 ;
      RECT 8.73 19.295 8.93 19.34 ;
      RECT 8.73 19.54 8.93 19.585 ;
      RECT 8.73 20.915 8.93 20.96 ;
      RECT 8.73 21.16 8.93 21.205 ;
      RECT 8.78 1.32 8.98 2.04 ;
      RECT 8.78 8.04 8.98 8.76 ;
      RECT 8.78 14.76 8.98 15.48 ;
      RECT 8.78 21.48 8.98 22.2 ;
      RECT 8.78 28.2 8.98 28.92 ;
      RECT 8.78 34.92 8.98 35.64 ;
      RECT 8.93 15.8 8.975 16 ;
      RECT 8.93 17.42 8.975 17.62 ;
      RECT 9.26 1.68 9.46 35.28 ;
    LAYER Metal3 ;
      RECT 0.62 4.68 0.82 5.4 ;
      RECT 0.62 11.4 0.82 12.12 ;
      RECT 0.62 18.12 0.82 18.84 ;
      RECT 0.62 24.84 0.82 25.56 ;
      RECT 0.62 31.56 0.82 32.28 ;
      RECT 0.8 16.7 3.395 16.9 ;
      RECT 7.96 3.26 8.8 3.46 ;
      RECT 7.96 6.62 8.8 6.82 ;
      RECT 7.96 9.98 8.8 10.18 ;
      RECT 7.96 13.34 8.8 13.54 ;
      RECT 7.96 23.42 8.8 23.62 ;
      RECT 7.96 26.78 8.8 26.98 ;
      RECT 7.96 30.14 8.8 30.34 ;
      RECT 7.96 33.5 8.8 33.7 ;
      RECT 8.78 1.32 8.98 2.04 ;
      RECT 8.78 8.04 8.98 8.76 ;
      RECT 8.78 14.76 8.98 15.48 ;
      RECT 8.78 21.48 8.98 22.2 ;
      RECT 8.78 28.2 8.98 28.92 ;
      RECT 8.78 34.92 8.98 35.64 ;
  END
END belas_col8_tgff

END LIBRARY
