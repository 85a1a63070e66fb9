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
      RECT 0 4.82 7.995 5.26 ;
      RECT 0 8.18 7.995 8.62 ;
      RECT 0 11.54 7.995 11.98 ;
      RECT 0 14.9 9.6 15.34 ;
      RECT 0 18.26 9.26 18.7 ;
      RECT 0 21.62 9.6 22.06 ;
      RECT 0 24.98 7.995 25.42 ;
      RECT 0 28.34 7.995 28.78 ;
      RECT 0 31.7 7.995 32.14 ;
      RECT 0 35.06 9.6 35.5 ;
      RECT 0.13 0.47 9.47 1.46 ;
      RECT 0.13 35.5 9.47 36.49 ;
      RECT 0.42 18.7 0.58 18.98 ;
      RECT 0.5 2.16 0.975 2.66 ;
      RECT 0.5 7.42 0.975 7.92 ;
      RECT 0.5 8.88 0.975 9.38 ;
      RECT 0.5 14.14 0.975 14.64 ;
      RECT 0.5 16.36 0.855 16.62 ;
      RECT 0.5 22.32 0.975 22.82 ;
      RECT 0.5 27.58 0.975 28.08 ;
      RECT 0.5 29.04 0.975 29.54 ;
      RECT 0.5 34.3 0.975 34.8 ;
      RECT 0.55 2.84 2.75 3 ;
      RECT 0.55 3 0.71 3.58 ;
      RECT 0.55 3.58 0.975 3.86 ;
      RECT 0.55 6.22 0.975 6.5 ;
      RECT 0.55 6.5 0.71 7.08 ;
      RECT 0.55 7.08 2.75 7.24 ;
      RECT 0.55 9.56 2.75 9.72 ;
      RECT 0.55 9.72 0.71 10.3 ;
      RECT 0.55 10.3 0.975 10.58 ;
      RECT 0.55 12.94 0.975 13.22 ;
      RECT 0.55 13.22 0.71 13.8 ;
      RECT 0.55 13.8 2.75 13.96 ;
      RECT 0.55 23 2.75 23.16 ;
      RECT 0.55 23.16 0.71 23.74 ;
      RECT 0.55 23.74 0.975 24.02 ;
      RECT 0.55 26.38 0.975 26.66 ;
      RECT 0.55 26.66 0.71 27.24 ;
      RECT 0.55 27.24 2.75 27.4 ;
      RECT 0.55 29.72 2.75 29.88 ;
      RECT 0.55 29.88 0.71 30.46 ;
      RECT 0.55 30.46 0.975 30.74 ;
      RECT 0.55 33.1 0.975 33.38 ;
      RECT 0.55 33.38 0.71 33.96 ;
      RECT 0.55 33.96 2.75 34.12 ;
      RECT 0.59 15.34 0.75 16.18 ;
      RECT 0.59 16.8 0.75 18.26 ;
      RECT 0.815 3.86 0.975 4.38 ;
      RECT 0.815 5.7 0.975 6.22 ;
      RECT 0.815 10.58 0.975 11.1 ;
      RECT 0.815 12.42 0.975 12.94 ;
      RECT 0.815 24.02 0.975 24.54 ;
      RECT 0.815 25.86 0.975 26.38 ;
      RECT 0.815 30.74 0.975 31.26 ;
      RECT 0.815 32.58 0.975 33.1 ;
      RECT 0.845 19.295 0.87 19.585 ;
      RECT 0.87 19.26 1.03 21.23 ;
      RECT 0.935 3.19 1.365 3.4 ;
      RECT 0.935 6.68 1.365 6.89 ;
      RECT 0.935 9.91 1.365 10.12 ;
      RECT 0.935 13.4 1.365 13.61 ;
      RECT 0.935 23.35 1.365 23.56 ;
      RECT 0.935 26.84 1.365 27.05 ;
      RECT 0.935 30.07 1.365 30.28 ;
      RECT 0.935 33.56 1.365 33.77 ;
      RECT 1.03 19.295 1.055 19.585 ;
      RECT 1.035 16.36 2.025 16.62 ;
      RECT 1.075 15.755 1.285 16.045 ;
      RECT 1.075 17.375 1.285 17.665 ;
      RECT 1.1 15.6 1.26 15.755 ;
      RECT 1.1 16.045 1.26 16.18 ;
      RECT 1.1 16.8 1.26 17.375 ;
      RECT 1.1 17.665 1.26 17.85 ;
      RECT 1.325 2.16 1.825 2.66 ;
      RECT 1.325 3.58 1.825 4.38 ;
      RECT 1.325 5.7 1.825 6.5 ;
      RECT 1.325 7.42 1.825 7.92 ;
      RECT 1.325 8.88 1.825 9.38 ;
      RECT 1.325 10.3 1.825 11.1 ;
      RECT 1.325 12.42 1.825 13.22 ;
      RECT 1.325 14.14 1.825 14.64 ;
      RECT 1.325 22.32 1.825 22.82 ;
      RECT 1.325 23.74 1.825 24.54 ;
      RECT 1.325 25.86 1.825 26.66 ;
      RECT 1.325 27.58 1.825 28.08 ;
      RECT 1.325 29.04 1.825 29.54 ;
      RECT 1.325 30.46 1.825 31.26 ;
      RECT 1.325 32.58 1.825 33.38 ;
      RECT 1.325 34.3 1.825 34.8 ;
      RECT 1.38 19.26 1.54 21.23 ;
      RECT 1.54 20.34 3.045 20.6 ;
      RECT 1.585 15.755 1.795 16.045 ;
      RECT 1.585 17.375 1.795 17.665 ;
      RECT 1.61 15.6 1.77 15.755 ;
      RECT 1.61 16.045 1.77 16.18 ;
      RECT 1.61 16.8 1.77 17.375 ;
      RECT 1.61 17.665 1.77 17.85 ;
      RECT 1.75 21.34 1.91 21.62 ;
      RECT 1.785 3.19 2.215 3.4 ;
      RECT 1.785 6.68 2.215 6.89 ;
      RECT 1.785 9.91 2.215 10.12 ;
      RECT 1.785 13.4 2.215 13.61 ;
      RECT 1.785 23.35 2.215 23.56 ;
      RECT 1.785 26.84 2.215 27.05 ;
      RECT 1.785 30.07 2.215 30.28 ;
      RECT 1.785 33.56 2.215 33.77 ;
      RECT 2.12 15.34 2.28 16.18 ;
      RECT 2.12 16.8 2.28 18.26 ;
      RECT 2.12 18.7 2.28 20.16 ;
      RECT 2.12 20.78 2.28 21.62 ;
      RECT 2.175 2.16 3.025 2.66 ;
      RECT 2.175 3.58 2.335 4.38 ;
      RECT 2.175 5.7 2.335 6.5 ;
      RECT 2.175 7.42 3.025 7.92 ;
      RECT 2.175 8.88 3.025 9.38 ;
      RECT 2.175 10.3 2.335 11.1 ;
      RECT 2.175 12.42 2.335 13.22 ;
      RECT 2.175 14.14 3.025 14.64 ;
      RECT 2.175 22.32 3.025 22.82 ;
      RECT 2.175 23.74 2.335 24.54 ;
      RECT 2.175 25.86 2.335 26.66 ;
      RECT 2.175 27.58 3.025 28.08 ;
      RECT 2.175 29.04 3.025 29.54 ;
      RECT 2.175 30.46 2.335 31.26 ;
      RECT 2.175 32.58 2.335 33.38 ;
      RECT 2.175 34.3 3.025 34.8 ;
      RECT 2.31 16.36 3.045 16.62 ;
      RECT 2.335 3.58 2.55 3.96 ;
      RECT 2.335 6.12 2.55 6.5 ;
      RECT 2.335 10.3 2.55 10.68 ;
      RECT 2.335 12.84 2.55 13.22 ;
      RECT 2.335 23.74 2.55 24.12 ;
      RECT 2.335 26.28 2.55 26.66 ;
      RECT 2.335 30.46 2.55 30.84 ;
      RECT 2.335 33 2.55 33.38 ;
      RECT 2.605 15.755 2.815 16.045 ;
      RECT 2.605 17.375 2.815 17.665 ;
      RECT 2.605 19.295 2.815 19.585 ;
      RECT 2.605 20.915 2.815 21.205 ;
      RECT 2.63 15.6 2.79 15.755 ;
      RECT 2.63 16.045 2.79 16.18 ;
      RECT 2.63 16.8 2.79 17.375 ;
      RECT 2.63 17.665 2.79 17.85 ;
      RECT 2.63 19.11 2.79 19.295 ;
      RECT 2.63 19.585 2.79 20.16 ;
      RECT 2.63 20.78 2.79 20.915 ;
      RECT 2.63 21.205 2.79 21.36 ;
      RECT 2.75 2.66 2.91 3.58 ;
      RECT 2.75 3.58 3.025 4.38 ;
      RECT 2.75 5.7 3.025 6.5 ;
      RECT 2.75 6.5 2.91 7.42 ;
      RECT 2.75 9.38 2.91 10.3 ;
      RECT 2.75 10.3 3.025 11.1 ;
      RECT 2.75 12.42 3.025 13.22 ;
      RECT 2.75 13.22 2.91 14.14 ;
      RECT 2.75 22.82 2.91 23.74 ;
      RECT 2.75 23.74 3.025 24.54 ;
      RECT 2.75 25.86 3.025 26.66 ;
      RECT 2.75 26.66 2.91 27.58 ;
      RECT 2.75 29.54 2.91 30.46 ;
      RECT 2.75 30.46 3.025 31.26 ;
      RECT 2.75 32.58 3.025 33.38 ;
      RECT 2.75 33.38 2.91 34.3 ;
      RECT 3.095 3.12 3.425 3.4 ;
      RECT 3.095 6.68 3.425 6.96 ;
      RECT 3.095 9.84 3.425 10.12 ;
      RECT 3.095 13.4 3.425 13.68 ;
      RECT 3.095 23.28 3.425 23.56 ;
      RECT 3.095 26.84 3.425 27.12 ;
      RECT 3.095 30 3.425 30.28 ;
      RECT 3.095 33.56 3.425 33.84 ;
      RECT 3.14 15.34 3.3 16.18 ;
      RECT 3.14 16.8 3.3 18.26 ;
      RECT 3.14 18.7 3.3 20.16 ;
      RECT 3.14 20.78 3.3 21.62 ;
      RECT 3.375 1.9 3.535 2.66 ;
      RECT 3.375 3.58 3.535 4.82 ;
      RECT 3.375 5.26 3.535 6.5 ;
      RECT 3.375 7.42 3.535 8.18 ;
      RECT 3.375 8.62 3.535 9.38 ;
      RECT 3.375 10.3 3.535 11.54 ;
      RECT 3.375 11.98 3.535 13.22 ;
      RECT 3.375 14.14 3.535 14.9 ;
      RECT 3.375 22.06 3.535 22.82 ;
      RECT 3.375 23.74 3.535 24.98 ;
      RECT 3.375 25.42 3.535 26.66 ;
      RECT 3.375 27.58 3.535 28.34 ;
      RECT 3.375 28.78 3.535 29.54 ;
      RECT 3.375 30.46 3.535 31.7 ;
      RECT 3.375 32.14 3.535 33.38 ;
      RECT 3.375 34.3 3.535 35.06 ;
      RECT 3.585 16.36 9.165 16.62 ;
      RECT 3.585 20.34 9.165 20.6 ;
      RECT 3.605 2.84 3.815 3.27 ;
      RECT 3.605 6.81 3.815 7.24 ;
      RECT 3.605 9.56 3.815 9.99 ;
      RECT 3.605 13.53 3.815 13.96 ;
      RECT 3.605 23 3.815 23.43 ;
      RECT 3.605 26.97 3.815 27.4 ;
      RECT 3.605 29.72 3.815 30.15 ;
      RECT 3.605 33.69 3.815 34.12 ;
      RECT 3.625 15.755 3.835 16.045 ;
      RECT 3.625 17.375 3.835 17.665 ;
      RECT 3.625 19.295 3.835 19.585 ;
      RECT 3.625 20.915 3.835 21.205 ;
      RECT 3.65 15.6 3.81 15.755 ;
      RECT 3.65 16.045 3.81 16.18 ;
      RECT 3.65 16.8 3.81 17.375 ;
      RECT 3.65 17.665 3.81 17.85 ;
      RECT 3.65 19.11 3.81 19.295 ;
      RECT 3.65 19.585 3.81 20.16 ;
      RECT 3.65 20.78 3.81 20.915 ;
      RECT 3.65 21.205 3.81 21.36 ;
      RECT 3.885 2.16 4.925 2.66 ;
      RECT 3.885 3.58 4.16 4.38 ;
      RECT 3.885 5.7 4.16 6.5 ;
      RECT 3.885 7.42 4.925 7.92 ;
      RECT 3.885 8.88 4.925 9.38 ;
      RECT 3.885 10.3 4.16 11.1 ;
      RECT 3.885 12.42 4.16 13.22 ;
      RECT 3.885 14.14 4.925 14.64 ;
      RECT 3.885 22.32 4.925 22.82 ;
      RECT 3.885 23.74 4.16 24.54 ;
      RECT 3.885 25.86 4.16 26.66 ;
      RECT 3.885 27.58 4.925 28.08 ;
      RECT 3.885 29.04 4.925 29.54 ;
      RECT 3.885 30.46 4.16 31.26 ;
      RECT 3.885 32.58 4.16 33.38 ;
      RECT 3.885 34.3 4.925 34.8 ;
      RECT 4 2.66 4.16 3.58 ;
      RECT 4 6.5 4.16 7.42 ;
      RECT 4 9.38 4.16 10.3 ;
      RECT 4 13.22 4.16 14.14 ;
      RECT 4 22.82 4.16 23.74 ;
      RECT 4 26.66 4.16 27.58 ;
      RECT 4 29.54 4.16 30.46 ;
      RECT 4 33.38 4.16 34.3 ;
      RECT 4.135 15.755 4.345 16.045 ;
      RECT 4.135 20.915 4.345 21.205 ;
      RECT 4.16 15.34 4.32 15.755 ;
      RECT 4.16 16.045 4.32 16.18 ;
      RECT 4.16 16.8 4.32 18.26 ;
      RECT 4.16 18.7 4.32 20.16 ;
      RECT 4.16 20.78 4.32 20.915 ;
      RECT 4.16 21.205 4.32 21.62 ;
      RECT 4.34 2.84 4.77 3.05 ;
      RECT 4.34 7.03 4.77 7.24 ;
      RECT 4.34 9.56 4.77 9.77 ;
      RECT 4.34 13.75 4.77 13.96 ;
      RECT 4.34 23 4.77 23.21 ;
      RECT 4.34 27.19 4.77 27.4 ;
      RECT 4.34 29.72 4.77 29.93 ;
      RECT 4.34 33.91 4.77 34.12 ;
      RECT 4.645 15.755 4.855 16.045 ;
      RECT 4.645 17.375 4.855 17.665 ;
      RECT 4.645 19.295 4.855 19.585 ;
      RECT 4.645 20.915 4.855 21.205 ;
      RECT 4.67 15.6 4.83 15.755 ;
      RECT 4.67 16.045 4.83 16.18 ;
      RECT 4.67 16.8 4.83 17.375 ;
      RECT 4.67 17.665 4.83 17.85 ;
      RECT 4.67 19.11 4.83 19.295 ;
      RECT 4.67 19.585 4.83 20.16 ;
      RECT 4.67 20.78 4.83 20.915 ;
      RECT 4.67 21.205 4.83 21.36 ;
      RECT 4.765 3.58 4.925 4.38 ;
      RECT 4.765 5.7 4.925 6.5 ;
      RECT 4.765 10.3 4.925 11.1 ;
      RECT 4.765 12.42 4.925 13.22 ;
      RECT 4.765 23.74 4.925 24.54 ;
      RECT 4.765 25.86 4.925 26.66 ;
      RECT 4.765 30.46 4.925 31.26 ;
      RECT 4.765 32.58 4.925 33.38 ;
      RECT 4.885 3.19 5.605 3.4 ;
      RECT 4.885 6.68 5.605 6.89 ;
      RECT 4.885 9.91 5.605 10.12 ;
      RECT 4.885 13.4 5.605 13.61 ;
      RECT 4.885 23.35 5.605 23.56 ;
      RECT 4.885 26.84 5.605 27.05 ;
      RECT 4.885 30.07 5.605 30.28 ;
      RECT 4.885 33.56 5.605 33.77 ;
      RECT 5.18 15.34 5.34 16.18 ;
      RECT 5.18 16.8 5.34 18.26 ;
      RECT 5.18 18.7 5.34 20.16 ;
      RECT 5.18 20.78 5.34 21.62 ;
      RECT 5.275 2.16 5.775 2.66 ;
      RECT 5.275 3.58 5.775 4.38 ;
      RECT 5.275 5.7 5.775 6.5 ;
      RECT 5.275 7.42 5.775 7.92 ;
      RECT 5.275 8.88 5.775 9.38 ;
      RECT 5.275 10.3 5.775 11.1 ;
      RECT 5.275 12.42 5.775 13.22 ;
      RECT 5.275 14.14 5.775 14.64 ;
      RECT 5.275 22.32 5.775 22.82 ;
      RECT 5.275 23.74 5.775 24.54 ;
      RECT 5.275 25.86 5.775 26.66 ;
      RECT 5.275 27.58 5.775 28.08 ;
      RECT 5.275 29.04 5.775 29.54 ;
      RECT 5.275 30.46 5.775 31.26 ;
      RECT 5.275 32.58 5.775 33.38 ;
      RECT 5.275 34.3 5.775 34.8 ;
      RECT 5.445 2.84 5.605 3.19 ;
      RECT 5.445 6.89 5.605 7.24 ;
      RECT 5.445 9.56 5.605 9.91 ;
      RECT 5.445 13.61 5.605 13.96 ;
      RECT 5.445 23 5.605 23.35 ;
      RECT 5.445 27.05 5.605 27.4 ;
      RECT 5.445 29.72 5.605 30.07 ;
      RECT 5.445 33.77 5.605 34.12 ;
      RECT 5.605 2.84 6.08 3 ;
      RECT 5.605 7.08 6.08 7.24 ;
      RECT 5.605 9.56 6.08 9.72 ;
      RECT 5.605 13.8 6.08 13.96 ;
      RECT 5.605 23 6.08 23.16 ;
      RECT 5.605 27.24 6.08 27.4 ;
      RECT 5.605 29.72 6.08 29.88 ;
      RECT 5.605 33.96 6.08 34.12 ;
      RECT 5.665 15.755 5.875 16.045 ;
      RECT 5.665 17.375 5.875 17.665 ;
      RECT 5.665 19.295 5.875 19.585 ;
      RECT 5.665 20.915 5.875 21.205 ;
      RECT 5.69 15.6 5.85 15.755 ;
      RECT 5.69 16.045 5.85 16.18 ;
      RECT 5.69 16.8 5.85 17.375 ;
      RECT 5.69 17.665 5.85 17.85 ;
      RECT 5.69 19.11 5.85 19.295 ;
      RECT 5.69 19.585 5.85 20.16 ;
      RECT 5.69 20.78 5.85 20.915 ;
      RECT 5.69 21.205 5.85 21.36 ;
      RECT 6.125 2.16 6.625 2.66 ;
      RECT 6.125 3.58 6.625 4.38 ;
      RECT 6.125 5.7 6.625 6.5 ;
      RECT 6.125 7.42 6.625 7.92 ;
      RECT 6.125 8.88 6.625 9.38 ;
      RECT 6.125 10.3 6.625 11.1 ;
      RECT 6.125 12.42 6.625 13.22 ;
      RECT 6.125 14.14 6.625 14.64 ;
      RECT 6.125 22.32 6.625 22.82 ;
      RECT 6.125 23.74 6.625 24.54 ;
      RECT 6.125 25.86 6.625 26.66 ;
      RECT 6.125 27.58 6.625 28.08 ;
      RECT 6.125 29.04 6.625 29.54 ;
      RECT 6.125 30.46 6.625 31.26 ;
      RECT 6.125 32.58 6.625 33.38 ;
      RECT 6.125 34.3 6.625 34.8 ;
      RECT 6.2 15.34 6.36 16.18 ;
      RECT 6.2 16.8 6.36 18.26 ;
      RECT 6.2 18.7 6.36 20.16 ;
      RECT 6.2 20.78 6.36 21.62 ;
      RECT 6.295 2.66 6.455 3.58 ;
      RECT 6.295 6.5 6.455 7.42 ;
      RECT 6.295 9.38 6.455 10.3 ;
      RECT 6.295 13.22 6.455 14.14 ;
      RECT 6.295 22.82 6.455 23.74 ;
      RECT 6.295 26.66 6.455 27.58 ;
      RECT 6.295 29.54 6.455 30.46 ;
      RECT 6.295 33.38 6.455 34.3 ;
      RECT 6.67 2.84 7.485 3 ;
      RECT 6.67 7.08 7.485 7.24 ;
      RECT 6.67 9.56 7.485 9.72 ;
      RECT 6.67 13.8 7.485 13.96 ;
      RECT 6.67 23 7.485 23.16 ;
      RECT 6.67 27.24 7.485 27.4 ;
      RECT 6.67 29.72 7.485 29.88 ;
      RECT 6.67 33.96 7.485 34.12 ;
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
      RECT 6.975 1.9 7.135 2.66 ;
      RECT 6.975 3.58 7.135 4.82 ;
      RECT 6.975 5.26 7.135 6.5 ;
      RECT 6.975 7.42 7.135 8.18 ;
      RECT 6.975 8.62 7.135 9.38 ;
      RECT 6.975 10.3 7.135 11.54 ;
      RECT 6.975 11.98 7.135 13.22 ;
      RECT 6.975 14.14 7.135 14.9 ;
      RECT 6.975 22.06 7.135 22.82 ;
      RECT 6.975 23.74 7.135 24.98 ;
      RECT 6.975 25.42 7.135 26.66 ;
      RECT 6.975 27.58 7.135 28.34 ;
      RECT 6.975 28.78 7.135 29.54 ;
      RECT 6.975 30.46 7.135 31.7 ;
      RECT 6.975 32.14 7.135 33.38 ;
      RECT 6.975 34.3 7.135 35.06 ;
      RECT 7.22 15.34 7.38 16.18 ;
      RECT 7.22 16.8 7.38 18.26 ;
      RECT 7.22 18.7 7.38 20.16 ;
      RECT 7.22 20.78 7.38 21.62 ;
      RECT 7.46 3.215 7.67 3.505 ;
      RECT 7.46 6.575 7.67 6.865 ;
      RECT 7.46 9.935 7.67 10.225 ;
      RECT 7.46 13.295 7.67 13.585 ;
      RECT 7.46 23.375 7.67 23.665 ;
      RECT 7.46 26.735 7.67 27.025 ;
      RECT 7.46 30.095 7.67 30.385 ;
      RECT 7.46 33.455 7.67 33.745 ;
      RECT 7.485 2.16 7.645 3.215 ;
      RECT 7.485 3.505 7.645 4.38 ;
      RECT 7.485 5.7 7.645 6.575 ;
      RECT 7.485 6.865 7.645 7.92 ;
      RECT 7.485 8.88 7.645 9.935 ;
      RECT 7.485 10.225 7.645 11.1 ;
      RECT 7.485 12.42 7.645 13.295 ;
      RECT 7.485 13.585 7.645 14.64 ;
      RECT 7.485 22.32 7.645 23.375 ;
      RECT 7.485 23.665 7.645 24.54 ;
      RECT 7.485 25.86 7.645 26.735 ;
      RECT 7.485 27.025 7.645 28.08 ;
      RECT 7.485 29.04 7.645 30.095 ;
      RECT 7.485 30.385 7.645 31.26 ;
      RECT 7.485 32.58 7.645 33.455 ;
      RECT 7.485 33.745 7.645 34.8 ;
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
      RECT 7.995 1.9 8.155 2.66 ;
      RECT 7.995 3.58 8.155 6.5 ;
      RECT 7.995 7.42 8.155 9.38 ;
      RECT 7.995 10.3 8.155 13.22 ;
      RECT 7.995 14.14 8.155 14.9 ;
      RECT 7.995 22.06 8.155 22.82 ;
      RECT 7.995 23.74 8.155 26.66 ;
      RECT 7.995 27.58 8.155 29.54 ;
      RECT 7.995 30.46 8.155 33.38 ;
      RECT 7.995 34.3 8.155 35.06 ;
      RECT 8.085 3.19 8.515 3.4 ;
      RECT 8.085 6.68 8.515 6.89 ;
      RECT 8.085 9.91 8.515 10.12 ;
      RECT 8.085 13.4 8.515 13.61 ;
      RECT 8.085 23.35 8.515 23.56 ;
      RECT 8.085 26.84 8.515 27.05 ;
      RECT 8.085 30.07 8.515 30.28 ;
      RECT 8.085 33.56 8.515 33.77 ;
      RECT 8.155 4.82 9.6 5.26 ;
      RECT 8.155 8.18 9.6 8.62 ;
      RECT 8.155 11.54 9.6 11.98 ;
      RECT 8.155 24.98 9.6 25.42 ;
      RECT 8.155 28.34 9.6 28.78 ;
      RECT 8.155 31.7 9.6 32.14 ;
      RECT 8.24 15.34 8.4 16.18 ;
      RECT 8.24 16.8 8.4 18.26 ;
      RECT 8.24 18.7 8.4 20.16 ;
      RECT 8.24 20.78 8.4 21.62 ;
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
      RECT 9.26 15.34 9.42 16.18 ;
      RECT 9.26 16.8 9.42 20.16 ;
      RECT 9.26 20.78 9.42 21.62 ;
      RECT 9.42 18.26 9.6 18.7 ;
    LAYER Metal2 ;
      RECT 0.14 1.68 0.34 1.985 ;
      RECT 0.14 1.985 0.34 8.095 ;
      RECT 0.14 8.095 0.34 8.505 ;
      RECT 0.14 8.505 4.455 8.705 ;
      RECT 0.14 8.705 0.34 14.815 ;
      RECT 0.14 14.815 0.34 15.425 ;
      RECT 0.14 15.425 0.34 21.945 ;
      RECT 0.14 21.945 4.455 22.145 ;
      RECT 0.14 22.145 0.34 28.255 ;
      RECT 0.14 28.255 0.34 28.665 ;
      RECT 0.14 28.665 4.455 28.865 ;
      RECT 0.14 28.865 0.34 34.975 ;
      RECT 0.14 34.975 0.34 35.28 ;
      RECT 0.34 1.785 4.455 1.985 ;
      RECT 0.34 8.095 4.455 8.295 ;
      RECT 0.34 14.815 4.455 15.015 ;
      RECT 0.34 15.225 4.65 15.425 ;
      RECT 0.34 28.255 4.455 28.455 ;
      RECT 0.34 34.975 4.455 35.175 ;
      RECT 0.55 2.265 0.75 3.505 ;
      RECT 0.55 6.575 0.75 7.815 ;
      RECT 0.55 8.985 0.75 10.225 ;
      RECT 0.55 13.295 0.75 14.535 ;
      RECT 0.55 22.425 0.75 23.665 ;
      RECT 0.55 26.735 0.75 27.975 ;
      RECT 0.55 29.145 0.75 30.385 ;
      RECT 0.55 33.455 0.75 34.695 ;
      RECT 0.6 16.225 0.8 16.945 ;
      RECT 0.62 4.68 0.82 5.4 ;
      RECT 0.62 11.4 0.82 12.12 ;
      RECT 0.62 18.12 0.82 18.84 ;
      RECT 0.62 24.84 0.82 25.56 ;
      RECT 0.62 31.56 0.82 32.28 ;
      RECT 0.85 19.295 1.28 19.585 ;
      RECT 1.05 3.15 1.25 4.735 ;
      RECT 1.05 4.735 9.26 4.935 ;
      RECT 1.05 5.145 9.26 5.345 ;
      RECT 1.05 5.345 1.25 6.93 ;
      RECT 1.05 9.87 1.25 11.455 ;
      RECT 1.05 11.455 9.26 11.655 ;
      RECT 1.05 11.865 9.26 12.065 ;
      RECT 1.05 12.065 1.25 13.65 ;
      RECT 1.05 23.31 1.25 24.895 ;
      RECT 1.05 24.895 9.26 25.095 ;
      RECT 1.05 25.305 9.26 25.505 ;
      RECT 1.05 25.505 1.25 27.09 ;
      RECT 1.05 30.03 1.25 31.615 ;
      RECT 1.05 31.615 9.26 31.815 ;
      RECT 1.05 32.025 9.26 32.225 ;
      RECT 1.05 32.225 1.25 33.81 ;
      RECT 1.08 15.755 1.28 19.295 ;
      RECT 1.475 2.265 1.675 4.13 ;
      RECT 1.475 4.13 3.61 4.33 ;
      RECT 1.475 4.33 1.675 4.375 ;
      RECT 1.475 5.705 1.675 5.75 ;
      RECT 1.475 5.75 3.61 5.95 ;
      RECT 1.475 5.95 1.675 7.815 ;
      RECT 1.475 8.985 1.675 10.85 ;
      RECT 1.475 10.85 3.61 11.05 ;
      RECT 1.475 11.05 1.675 11.095 ;
      RECT 1.475 12.425 1.675 12.47 ;
      RECT 1.475 12.47 3.61 12.67 ;
      RECT 1.475 12.67 1.675 14.535 ;
      RECT 1.475 22.425 1.675 24.29 ;
      RECT 1.475 24.29 3.61 24.49 ;
      RECT 1.475 24.49 1.675 24.535 ;
      RECT 1.475 25.865 1.675 25.91 ;
      RECT 1.475 25.91 3.61 26.11 ;
      RECT 1.475 26.11 1.675 27.975 ;
      RECT 1.475 29.145 1.675 31.01 ;
      RECT 1.475 31.01 3.61 31.21 ;
      RECT 1.475 31.21 1.675 31.255 ;
      RECT 1.475 32.585 1.675 32.63 ;
      RECT 1.475 32.63 3.61 32.83 ;
      RECT 1.475 32.83 1.675 34.695 ;
      RECT 1.59 15.755 1.79 16.39 ;
      RECT 1.59 16.39 2.355 16.59 ;
      RECT 1.59 16.59 1.79 17.665 ;
      RECT 1.9 1.985 2.1 3.44 ;
      RECT 1.9 6.64 2.1 8.095 ;
      RECT 1.9 8.705 2.1 10.16 ;
      RECT 1.9 13.36 2.1 14.815 ;
      RECT 1.9 22.145 2.1 23.6 ;
      RECT 1.9 26.8 2.1 28.255 ;
      RECT 1.9 28.865 2.1 30.32 ;
      RECT 1.9 33.52 2.1 34.975 ;
      RECT 2.345 3.035 2.545 3.9 ;
      RECT 2.345 6.18 2.545 7.045 ;
      RECT 2.345 9.755 2.545 10.62 ;
      RECT 2.345 12.9 2.545 13.765 ;
      RECT 2.345 23.195 2.545 24.06 ;
      RECT 2.345 26.34 2.545 27.205 ;
      RECT 2.345 29.915 2.545 30.78 ;
      RECT 2.345 33.06 2.545 33.925 ;
      RECT 2.355 16.345 2.555 16.635 ;
      RECT 2.565 15.8 3.63 16 ;
      RECT 2.565 17.42 3.875 17.62 ;
      RECT 2.565 19.34 3.63 19.54 ;
      RECT 2.565 20.96 3.875 21.16 ;
      RECT 2.61 15.755 2.81 15.8 ;
      RECT 2.61 16 2.81 16.045 ;
      RECT 2.61 17.375 2.81 17.42 ;
      RECT 2.61 17.62 2.81 17.665 ;
      RECT 2.61 19.295 2.81 19.34 ;
      RECT 2.61 19.54 2.81 19.585 ;
      RECT 2.61 20.915 2.81 20.96 ;
      RECT 2.61 21.16 2.81 21.205 ;
      RECT 3.145 2.265 3.345 3.44 ;
      RECT 3.145 6.64 3.345 7.815 ;
      RECT 3.145 8.985 3.345 10.16 ;
      RECT 3.145 13.36 3.345 14.535 ;
      RECT 3.145 22.425 3.345 23.6 ;
      RECT 3.145 26.8 3.345 27.975 ;
      RECT 3.145 29.145 3.345 30.32 ;
      RECT 3.145 33.52 3.345 34.695 ;
      RECT 3.345 2.31 4.17 2.51 ;
      RECT 3.345 7.57 4.17 7.77 ;
      RECT 3.345 9.03 4.17 9.23 ;
      RECT 3.345 14.29 4.17 14.49 ;
      RECT 3.345 22.47 4.17 22.67 ;
      RECT 3.345 27.73 4.17 27.93 ;
      RECT 3.345 29.19 4.17 29.39 ;
      RECT 3.345 34.45 4.17 34.65 ;
      RECT 3.61 2.87 3.81 4.375 ;
      RECT 3.61 5.705 3.81 7.21 ;
      RECT 3.61 9.59 3.81 11.095 ;
      RECT 3.61 12.425 3.81 13.93 ;
      RECT 3.61 23.03 3.81 24.535 ;
      RECT 3.61 25.865 3.81 27.37 ;
      RECT 3.61 29.75 3.81 31.255 ;
      RECT 3.61 32.585 3.81 34.09 ;
      RECT 3.63 15.755 3.83 17.42 ;
      RECT 3.63 17.62 3.83 17.665 ;
      RECT 3.63 19.295 3.83 20.96 ;
      RECT 3.63 21.16 3.83 21.205 ;
      RECT 3.83 15.8 3.875 16 ;
      RECT 3.83 19.34 3.875 19.54 ;
      RECT 4.14 15.755 4.34 21.205 ;
      RECT 4.455 1.785 4.655 3.09 ;
      RECT 4.455 6.99 4.655 8.295 ;
      RECT 4.455 8.505 4.655 9.81 ;
      RECT 4.455 13.71 4.655 15.015 ;
      RECT 4.455 21.945 4.655 23.25 ;
      RECT 4.455 27.15 4.655 28.455 ;
      RECT 4.455 28.665 4.655 29.97 ;
      RECT 4.455 33.87 4.655 35.175 ;
      RECT 4.605 15.8 8.73 16 ;
      RECT 4.605 17.42 8.73 17.62 ;
      RECT 4.605 19.34 9.26 19.54 ;
      RECT 4.605 20.96 9.26 21.16 ;
      RECT 4.65 15.225 4.85 15.8 ;
      RECT 4.65 16 4.85 17.42 ;
      RECT 4.65 17.62 4.85 17.665 ;
      RECT 4.65 19.295 4.85 19.34 ;
      RECT 4.65 19.54 4.85 19.585 ;
      RECT 4.65 20.915 4.85 20.96 ;
      RECT 4.65 21.16 4.85 21.205 ;
      RECT 5 3.15 5.2 4.735 ;
      RECT 5 5.345 5.2 6.93 ;
      RECT 5 9.87 5.2 11.455 ;
      RECT 5 12.065 5.2 13.65 ;
      RECT 5 23.31 5.2 24.895 ;
      RECT 5 25.505 5.2 27.09 ;
      RECT 5 30.03 5.2 31.615 ;
      RECT 5 32.225 5.2 33.81 ;
      RECT 5.425 2.265 5.625 2.31 ;
      RECT 5.425 2.31 8.2 2.51 ;
      RECT 5.425 2.51 5.625 3.9 ;
      RECT 5.425 6.18 5.625 7.57 ;
      RECT 5.425 7.57 8.2 7.77 ;
      RECT 5.425 7.77 5.625 7.815 ;
      RECT 5.425 8.985 5.625 9.03 ;
      RECT 5.425 9.03 8.2 9.23 ;
      RECT 5.425 9.23 5.625 10.62 ;
      RECT 5.425 12.9 5.625 14.29 ;
      RECT 5.425 14.29 8.2 14.49 ;
      RECT 5.425 14.49 5.625 14.535 ;
      RECT 5.425 22.425 5.625 22.47 ;
      RECT 5.425 22.47 8.2 22.67 ;
      RECT 5.425 22.67 5.625 24.06 ;
      RECT 5.425 26.34 5.625 27.73 ;
      RECT 5.425 27.73 8.2 27.93 ;
      RECT 5.425 27.93 5.625 27.975 ;
      RECT 5.425 29.145 5.625 29.19 ;
      RECT 5.425 29.19 8.2 29.39 ;
      RECT 5.425 29.39 5.625 30.78 ;
      RECT 5.425 33.06 5.625 34.45 ;
      RECT 5.425 34.45 8.2 34.65 ;
      RECT 5.425 34.65 5.625 34.695 ;
      RECT 5.67 15.755 5.87 15.8 ;
      RECT 5.67 16 5.87 16.045 ;
      RECT 5.67 17.375 5.87 17.42 ;
      RECT 5.67 17.62 5.87 17.665 ;
      RECT 5.67 19.295 5.87 19.34 ;
      RECT 5.67 19.54 5.87 19.585 ;
      RECT 5.67 20.915 5.87 20.96 ;
      RECT 5.67 21.16 5.87 21.205 ;
      RECT 6.69 15.755 6.89 15.8 ;
      RECT 6.69 16 6.89 16.045 ;
      RECT 6.69 17.375 6.89 17.42 ;
      RECT 6.69 17.62 6.89 17.665 ;
      RECT 6.69 19.295 6.89 19.34 ;
      RECT 6.69 19.54 6.89 19.585 ;
      RECT 6.69 20.915 6.89 20.96 ;
      RECT 6.69 21.16 6.89 21.205 ;
      RECT 7.465 2.96 7.665 3.7 ;
      RECT 7.465 6.38 7.665 7.12 ;
      RECT 7.465 9.68 7.665 10.42 ;
      RECT 7.465 13.1 7.665 13.84 ;
      RECT 7.465 23.12 7.665 23.86 ;
      RECT 7.465 26.54 7.665 27.28 ;
      RECT 7.465 29.84 7.665 30.58 ;
      RECT 7.465 33.26 7.665 34 ;
      RECT 7.71 15.755 7.91 15.8 ;
      RECT 7.71 16 7.91 16.045 ;
      RECT 7.71 17.375 7.91 17.42 ;
      RECT 7.71 17.62 7.91 17.665 ;
      RECT 7.71 19.295 7.91 19.34 ;
      RECT 7.71 19.54 7.91 19.585 ;
      RECT 7.71 20.915 7.91 20.96 ;
      RECT 7.71 21.16 7.91 21.205 ;
      RECT 8.2 2.265 8.4 3.44 ;
      RECT 8.2 6.64 8.4 7.815 ;
      RECT 8.2 8.985 8.4 10.16 ;
      RECT 8.2 13.36 8.4 14.535 ;
      RECT 8.2 22.425 8.4 23.6 ;
      RECT 8.2 26.8 8.4 27.975 ;
      RECT 8.2 29.145 8.4 30.32 ;
      RECT 8.2 33.52 8.4 34.695 ;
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
      RECT 0.8 3.26 2.59 3.46 ;
      RECT 0.8 6.62 2.59 6.82 ;
      RECT 0.8 9.98 2.59 10.18 ;
      RECT 0.8 13.34 2.59 13.54 ;
      RECT 0.8 16.7 0.845 16.9 ;
      RECT 0.8 23.42 2.59 23.62 ;
      RECT 0.8 26.78 2.59 26.98 ;
      RECT 0.8 30.14 2.59 30.34 ;
      RECT 0.8 33.5 2.59 33.7 ;
      RECT 7.42 3.26 8.8 3.46 ;
      RECT 7.42 6.62 8.8 6.82 ;
      RECT 7.42 9.98 8.8 10.18 ;
      RECT 7.42 13.34 8.8 13.54 ;
      RECT 7.42 23.42 8.8 23.62 ;
      RECT 7.42 26.78 8.8 26.98 ;
      RECT 7.42 30.14 8.8 30.34 ;
      RECT 7.42 33.5 8.8 33.7 ;
      RECT 8.78 1.32 8.98 2.04 ;
      RECT 8.78 8.04 8.98 8.76 ;
      RECT 8.78 14.76 8.98 15.48 ;
      RECT 8.78 21.48 8.98 22.2 ;
      RECT 8.78 28.2 8.98 28.92 ;
      RECT 8.78 34.92 8.98 35.64 ;
  END
END belas_col8_tgff

END LIBRARY
