VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dvt_fa_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dvt_fa_1 0 0 ;
  SIZE 12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8775 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.965 1.235 1.125 1.285 ;
        RECT 0.965 1.285 6.46 1.445 ;
        RECT 0.965 1.445 1.125 1.495 ;
        RECT 2.38 1.235 2.54 1.285 ;
        RECT 2.38 1.445 2.54 1.495 ;
        RECT 2.89 1.235 3.05 1.285 ;
        RECT 2.89 1.445 3.05 1.495 ;
        RECT 4.93 1.235 5.09 1.285 ;
        RECT 4.93 1.445 5.09 1.495 ;
        RECT 6.46 1.235 6.62 1.495 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8775 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 2.145 1.52 2.195 ;
        RECT 1.36 2.195 6.97 2.355 ;
        RECT 1.36 2.355 1.52 2.405 ;
        RECT 3.4 2.145 3.56 2.195 ;
        RECT 3.4 2.355 3.56 2.405 ;
        RECT 3.91 2.145 4.07 2.195 ;
        RECT 3.91 2.355 4.07 2.405 ;
        RECT 5.44 2.145 5.6 2.195 ;
        RECT 5.44 2.355 5.6 2.405 ;
        RECT 6.97 2.145 7.13 2.405 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6305 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.87 1.69 2.03 1.95 ;
        RECT 2.03 1.74 7.48 1.9 ;
        RECT 7.48 1.74 7.64 2.195 ;
        RECT 7.48 2.195 10.26 2.355 ;
        RECT 7.99 2.145 8.15 2.195 ;
        RECT 7.99 2.355 8.15 2.405 ;
        RECT 8.5 2.145 8.66 2.195 ;
        RECT 8.5 2.355 8.66 2.405 ;
        RECT 9.52 2.145 9.68 2.195 ;
        RECT 9.52 2.355 9.68 2.405 ;
        RECT 10.26 2.13 10.7 2.42 ;
        RECT 10.26 2.755 10.47 3.045 ;
        RECT 10.285 2.6 10.445 2.755 ;
        RECT 10.285 3.045 10.445 3.2 ;
      LAYER Via1 ;
        RECT 10.27 2.18 10.46 2.37 ;
        RECT 10.27 2.805 10.46 2.995 ;
      LAYER Metal2 ;
        RECT 10.265 2.13 10.465 3.045 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.305 0.625 11.465 0.885 ;
        RECT 11.305 2.6 11.465 3.2 ;
        RECT 11.415 0.885 11.575 2.6 ;
        RECT 11.465 0.675 11.575 0.885 ;
        RECT 11.465 2.6 11.575 2.98 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.675 0.18 2.98 ;
        RECT 0.18 0.625 0.34 0.885 ;
        RECT 0.18 0.885 0.25 2.6 ;
        RECT 0.18 2.6 0.34 3.2 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.43 1.675 0.64 1.965 ;
      RECT 0.64 1.74 0.87 1.9 ;
      RECT 0.71 0.22 0.87 0.885 ;
      RECT 0.71 2.6 0.87 3.56 ;
      RECT 1.59 0.61 1.8 0.9 ;
      RECT 1.59 2.755 1.8 3.045 ;
      RECT 1.615 0.47 1.775 0.61 ;
      RECT 1.615 0.9 1.775 1.04 ;
      RECT 1.615 2.6 1.775 2.755 ;
      RECT 1.615 3.045 1.775 3.2 ;
      RECT 2.1 0.61 2.31 0.9 ;
      RECT 2.1 2.755 2.31 3.045 ;
      RECT 2.125 0.47 2.285 0.61 ;
      RECT 2.125 0.9 2.285 1.04 ;
      RECT 2.125 2.6 2.285 2.755 ;
      RECT 2.125 3.045 2.285 3.2 ;
      RECT 2.635 0.22 2.795 0.885 ;
      RECT 2.635 2.6 2.795 3.56 ;
      RECT 3.12 0.61 3.33 0.9 ;
      RECT 3.12 2.755 3.33 3.045 ;
      RECT 3.145 0.47 3.305 0.61 ;
      RECT 3.145 0.9 3.305 1.04 ;
      RECT 3.145 2.6 3.305 2.755 ;
      RECT 3.145 3.045 3.305 3.2 ;
      RECT 3.655 0.22 3.815 0.885 ;
      RECT 3.655 2.6 3.815 3.56 ;
      RECT 4.14 0.61 4.35 0.9 ;
      RECT 4.14 2.755 4.35 3.045 ;
      RECT 4.165 0.47 4.325 0.61 ;
      RECT 4.165 0.9 4.325 1.04 ;
      RECT 4.165 2.6 4.325 2.755 ;
      RECT 4.165 3.045 4.325 3.2 ;
      RECT 4.675 0.22 4.835 0.885 ;
      RECT 4.675 2.6 4.835 3.56 ;
      RECT 5.16 2.755 5.37 3.045 ;
      RECT 5.185 2.6 5.345 2.755 ;
      RECT 5.185 3.045 5.345 3.2 ;
      RECT 5.67 0.61 5.88 0.9 ;
      RECT 5.695 0.47 5.855 0.61 ;
      RECT 5.695 0.9 5.855 1.04 ;
      RECT 5.695 2.6 5.855 3.56 ;
      RECT 6.18 0.61 6.39 0.9 ;
      RECT 6.205 0.47 6.365 0.61 ;
      RECT 6.205 0.9 6.365 1.04 ;
      RECT 6.715 0.22 6.875 0.885 ;
      RECT 7.2 0.61 7.41 0.9 ;
      RECT 7.2 2.755 7.41 3.045 ;
      RECT 7.225 0.47 7.385 0.61 ;
      RECT 7.225 0.9 7.385 1.04 ;
      RECT 7.225 2.6 7.385 2.755 ;
      RECT 7.225 3.045 7.385 3.2 ;
      RECT 7.455 1.22 7.665 1.51 ;
      RECT 7.665 1.285 7.895 1.445 ;
      RECT 7.71 0.61 7.92 0.9 ;
      RECT 7.735 0.47 7.895 0.61 ;
      RECT 7.735 0.9 7.895 1.04 ;
      RECT 7.735 2.6 7.895 3.56 ;
      RECT 7.865 1.675 8.075 1.74 ;
      RECT 7.865 1.74 10.03 1.9 ;
      RECT 7.865 1.9 8.075 1.965 ;
      RECT 8.22 2.755 8.43 3.045 ;
      RECT 8.245 0.22 8.405 0.885 ;
      RECT 8.245 2.6 8.405 2.755 ;
      RECT 8.245 3.045 8.405 3.2 ;
      RECT 8.73 1.22 8.94 1.285 ;
      RECT 8.73 1.285 10.285 1.445 ;
      RECT 8.73 1.445 8.94 1.51 ;
      RECT 8.755 0.625 8.915 1.22 ;
      RECT 8.755 2.6 8.915 3.56 ;
      RECT 9.24 0.61 9.45 0.9 ;
      RECT 9.24 1.675 9.45 1.74 ;
      RECT 9.24 1.9 9.45 1.965 ;
      RECT 9.24 2.755 9.45 3.045 ;
      RECT 9.265 0.47 9.425 0.61 ;
      RECT 9.265 0.9 9.425 1.04 ;
      RECT 9.265 2.6 9.425 2.755 ;
      RECT 9.265 3.045 9.425 3.2 ;
      RECT 9.52 1.235 9.68 1.285 ;
      RECT 9.52 1.445 9.68 1.495 ;
      RECT 9.75 0.61 9.96 0.9 ;
      RECT 9.75 2.755 9.96 3.045 ;
      RECT 9.775 0.47 9.935 0.61 ;
      RECT 9.775 0.9 9.935 1.04 ;
      RECT 9.775 2.6 9.935 2.755 ;
      RECT 9.775 3.045 9.935 3.2 ;
      RECT 10.03 1.69 10.19 1.95 ;
      RECT 10.285 0.625 10.445 1.445 ;
      RECT 10.795 0.22 10.955 0.885 ;
      RECT 10.795 1.74 11.025 1.9 ;
      RECT 10.795 2.6 10.955 3.56 ;
      RECT 11.025 1.675 11.235 1.965 ;
    LAYER Via1 ;
      RECT 0.44 1.725 0.63 1.915 ;
      RECT 1.6 0.66 1.79 0.85 ;
      RECT 1.6 2.805 1.79 2.995 ;
      RECT 2.11 0.66 2.3 0.85 ;
      RECT 2.11 2.805 2.3 2.995 ;
      RECT 3.13 0.66 3.32 0.85 ;
      RECT 3.13 2.805 3.32 2.995 ;
      RECT 4.15 0.66 4.34 0.85 ;
      RECT 4.15 2.805 4.34 2.995 ;
      RECT 5.17 2.805 5.36 2.995 ;
      RECT 5.68 0.66 5.87 0.85 ;
      RECT 6.19 0.66 6.38 0.85 ;
      RECT 7.21 0.66 7.4 0.85 ;
      RECT 7.21 2.805 7.4 2.995 ;
      RECT 7.465 1.27 7.655 1.46 ;
      RECT 7.72 0.66 7.91 0.85 ;
      RECT 7.875 1.725 8.065 1.915 ;
      RECT 8.23 2.805 8.42 2.995 ;
      RECT 8.74 1.27 8.93 1.46 ;
      RECT 9.25 0.66 9.44 0.85 ;
      RECT 9.25 1.725 9.44 1.915 ;
      RECT 9.25 2.805 9.44 2.995 ;
      RECT 9.76 0.66 9.95 0.85 ;
      RECT 9.76 2.805 9.95 2.995 ;
      RECT 11.035 1.725 11.225 1.915 ;
    LAYER Metal2 ;
      RECT 0.435 1.675 0.635 1.72 ;
      RECT 0.435 1.72 1.595 1.92 ;
      RECT 0.435 1.92 0.635 1.965 ;
      RECT 1.595 0.61 1.795 3.045 ;
      RECT 2.105 0.61 2.305 0.655 ;
      RECT 2.105 0.655 4.145 0.855 ;
      RECT 2.105 0.855 2.305 0.9 ;
      RECT 2.105 2.755 2.305 2.8 ;
      RECT 2.105 2.8 4.145 3 ;
      RECT 2.105 3 2.305 3.045 ;
      RECT 3.125 0.61 3.325 0.655 ;
      RECT 3.125 0.855 3.325 0.9 ;
      RECT 3.125 2.755 3.325 2.8 ;
      RECT 3.125 3 3.325 3.045 ;
      RECT 4.145 0.61 4.345 0.9 ;
      RECT 4.145 2.755 4.345 3.045 ;
      RECT 5.165 2.755 5.365 3.045 ;
      RECT 5.365 2.8 5.875 3 ;
      RECT 5.675 0.61 5.875 1.265 ;
      RECT 5.675 1.265 7.46 1.465 ;
      RECT 5.675 1.465 5.875 2.8 ;
      RECT 6.185 0.61 6.385 0.655 ;
      RECT 6.185 0.655 7.205 0.855 ;
      RECT 6.185 0.855 6.385 0.9 ;
      RECT 7.205 0.61 7.405 0.9 ;
      RECT 7.205 2.175 7.405 3.045 ;
      RECT 7.405 2.175 8.07 2.375 ;
      RECT 7.46 1.22 7.66 1.51 ;
      RECT 7.715 0.61 7.915 0.9 ;
      RECT 7.87 0.9 8.07 2.175 ;
      RECT 7.915 0.655 8.07 0.9 ;
      RECT 8.225 2.755 8.425 3.045 ;
      RECT 8.425 2.8 8.935 3 ;
      RECT 8.735 1.22 8.935 2.8 ;
      RECT 9.245 0.61 9.445 3.045 ;
      RECT 9.755 0.61 9.955 1.72 ;
      RECT 9.755 1.72 11.03 1.92 ;
      RECT 9.755 1.92 9.955 3.045 ;
      RECT 11.03 1.675 11.23 1.965 ;
  END
END dvt_fa_1

END LIBRARY
