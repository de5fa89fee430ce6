VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dvt_fa_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dvt_fa_2 0 0 ;
  SIZE 12.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8775 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.565 1.235 1.725 1.285 ;
        RECT 1.565 1.285 7.06 1.445 ;
        RECT 1.565 1.445 1.725 1.495 ;
        RECT 2.98 1.235 3.14 1.285 ;
        RECT 2.98 1.445 3.14 1.495 ;
        RECT 3.49 1.235 3.65 1.285 ;
        RECT 3.49 1.445 3.65 1.495 ;
        RECT 5.53 1.235 5.69 1.285 ;
        RECT 5.53 1.445 5.69 1.495 ;
        RECT 7.06 1.235 7.22 1.495 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.8775 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.96 2.145 2.12 2.195 ;
        RECT 1.96 2.195 7.57 2.355 ;
        RECT 1.96 2.355 2.12 2.405 ;
        RECT 4 2.145 4.16 2.195 ;
        RECT 4 2.355 4.16 2.405 ;
        RECT 4.51 2.145 4.67 2.195 ;
        RECT 4.51 2.355 4.67 2.405 ;
        RECT 6.04 2.145 6.2 2.195 ;
        RECT 6.04 2.355 6.2 2.405 ;
        RECT 7.57 2.145 7.73 2.405 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6305 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.47 1.69 2.63 1.95 ;
        RECT 2.63 1.74 8.08 1.9 ;
        RECT 8.08 1.74 8.24 2.195 ;
        RECT 8.08 2.195 10.86 2.355 ;
        RECT 8.59 2.145 8.75 2.195 ;
        RECT 8.59 2.355 8.75 2.405 ;
        RECT 9.1 2.145 9.26 2.195 ;
        RECT 9.1 2.355 9.26 2.405 ;
        RECT 10.12 2.145 10.28 2.195 ;
        RECT 10.12 2.355 10.28 2.405 ;
        RECT 10.86 2.13 11.3 2.42 ;
        RECT 10.86 2.755 11.07 3.045 ;
        RECT 10.885 2.6 11.045 2.755 ;
        RECT 10.885 3.045 11.045 3.2 ;
      LAYER Via1 ;
        RECT 10.87 2.18 11.06 2.37 ;
        RECT 10.87 2.805 11.06 2.995 ;
      LAYER Metal2 ;
        RECT 10.865 2.13 11.065 3.045 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.015 0.625 12.175 3.2 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 0.625 0.85 3.2 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.96 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.22 0.34 0.885 ;
      RECT 0.18 2.6 0.34 3.56 ;
      RECT 1.03 1.675 1.24 1.965 ;
      RECT 1.24 1.74 1.47 1.9 ;
      RECT 1.31 0.22 1.47 0.885 ;
      RECT 1.31 2.6 1.47 3.56 ;
      RECT 2.19 0.61 2.4 0.9 ;
      RECT 2.19 2.755 2.4 3.045 ;
      RECT 2.215 0.47 2.375 0.61 ;
      RECT 2.215 0.9 2.375 1.04 ;
      RECT 2.215 2.6 2.375 2.755 ;
      RECT 2.215 3.045 2.375 3.2 ;
      RECT 2.7 0.61 2.91 0.9 ;
      RECT 2.7 2.755 2.91 3.045 ;
      RECT 2.725 0.47 2.885 0.61 ;
      RECT 2.725 0.9 2.885 1.04 ;
      RECT 2.725 2.6 2.885 2.755 ;
      RECT 2.725 3.045 2.885 3.2 ;
      RECT 3.235 0.22 3.395 0.885 ;
      RECT 3.235 2.6 3.395 3.56 ;
      RECT 3.72 0.61 3.93 0.9 ;
      RECT 3.72 2.755 3.93 3.045 ;
      RECT 3.745 0.47 3.905 0.61 ;
      RECT 3.745 0.9 3.905 1.04 ;
      RECT 3.745 2.6 3.905 2.755 ;
      RECT 3.745 3.045 3.905 3.2 ;
      RECT 4.255 0.22 4.415 0.885 ;
      RECT 4.255 2.6 4.415 3.56 ;
      RECT 4.74 0.61 4.95 0.9 ;
      RECT 4.74 2.755 4.95 3.045 ;
      RECT 4.765 0.47 4.925 0.61 ;
      RECT 4.765 0.9 4.925 1.04 ;
      RECT 4.765 2.6 4.925 2.755 ;
      RECT 4.765 3.045 4.925 3.2 ;
      RECT 5.275 0.22 5.435 0.885 ;
      RECT 5.275 2.6 5.435 3.56 ;
      RECT 5.76 2.755 5.97 3.045 ;
      RECT 5.785 2.6 5.945 2.755 ;
      RECT 5.785 3.045 5.945 3.2 ;
      RECT 6.27 0.61 6.48 0.9 ;
      RECT 6.295 0.47 6.455 0.61 ;
      RECT 6.295 0.9 6.455 1.04 ;
      RECT 6.295 2.6 6.455 3.56 ;
      RECT 6.78 0.61 6.99 0.9 ;
      RECT 6.805 0.47 6.965 0.61 ;
      RECT 6.805 0.9 6.965 1.04 ;
      RECT 7.315 0.22 7.475 0.885 ;
      RECT 7.8 0.61 8.01 0.9 ;
      RECT 7.8 2.755 8.01 3.045 ;
      RECT 7.825 0.47 7.985 0.61 ;
      RECT 7.825 0.9 7.985 1.04 ;
      RECT 7.825 2.6 7.985 2.755 ;
      RECT 7.825 3.045 7.985 3.2 ;
      RECT 8.055 1.22 8.265 1.51 ;
      RECT 8.265 1.285 8.495 1.445 ;
      RECT 8.31 0.61 8.52 0.9 ;
      RECT 8.335 0.47 8.495 0.61 ;
      RECT 8.335 0.9 8.495 1.04 ;
      RECT 8.335 2.6 8.495 3.56 ;
      RECT 8.465 1.675 8.675 1.74 ;
      RECT 8.465 1.74 10.63 1.9 ;
      RECT 8.465 1.9 8.675 1.965 ;
      RECT 8.82 2.755 9.03 3.045 ;
      RECT 8.845 0.22 9.005 0.885 ;
      RECT 8.845 2.6 9.005 2.755 ;
      RECT 8.845 3.045 9.005 3.2 ;
      RECT 9.33 1.22 9.54 1.285 ;
      RECT 9.33 1.285 10.885 1.445 ;
      RECT 9.33 1.445 9.54 1.51 ;
      RECT 9.355 0.625 9.515 1.22 ;
      RECT 9.355 2.6 9.515 3.56 ;
      RECT 9.84 0.61 10.05 0.9 ;
      RECT 9.84 1.675 10.05 1.74 ;
      RECT 9.84 1.9 10.05 1.965 ;
      RECT 9.84 2.755 10.05 3.045 ;
      RECT 9.865 0.47 10.025 0.61 ;
      RECT 9.865 0.9 10.025 1.04 ;
      RECT 9.865 2.6 10.025 2.755 ;
      RECT 9.865 3.045 10.025 3.2 ;
      RECT 10.12 1.235 10.28 1.285 ;
      RECT 10.12 1.445 10.28 1.495 ;
      RECT 10.35 0.61 10.56 0.9 ;
      RECT 10.35 2.755 10.56 3.045 ;
      RECT 10.375 0.47 10.535 0.61 ;
      RECT 10.375 0.9 10.535 1.04 ;
      RECT 10.375 2.6 10.535 2.755 ;
      RECT 10.375 3.045 10.535 3.2 ;
      RECT 10.63 1.69 10.79 1.95 ;
      RECT 10.885 0.625 11.045 1.445 ;
      RECT 11.395 0.22 11.555 0.885 ;
      RECT 11.395 1.74 11.625 1.9 ;
      RECT 11.395 2.6 11.555 3.56 ;
      RECT 11.625 1.675 11.835 1.965 ;
      RECT 12.525 0.22 12.685 0.885 ;
      RECT 12.525 2.6 12.685 3.56 ;
    LAYER Via1 ;
      RECT 1.04 1.725 1.23 1.915 ;
      RECT 2.2 0.66 2.39 0.85 ;
      RECT 2.2 2.805 2.39 2.995 ;
      RECT 2.71 0.66 2.9 0.85 ;
      RECT 2.71 2.805 2.9 2.995 ;
      RECT 3.73 0.66 3.92 0.85 ;
      RECT 3.73 2.805 3.92 2.995 ;
      RECT 4.75 0.66 4.94 0.85 ;
      RECT 4.75 2.805 4.94 2.995 ;
      RECT 5.77 2.805 5.96 2.995 ;
      RECT 6.28 0.66 6.47 0.85 ;
      RECT 6.79 0.66 6.98 0.85 ;
      RECT 7.81 0.66 8 0.85 ;
      RECT 7.81 2.805 8 2.995 ;
      RECT 8.065 1.27 8.255 1.46 ;
      RECT 8.32 0.66 8.51 0.85 ;
      RECT 8.475 1.725 8.665 1.915 ;
      RECT 8.83 2.805 9.02 2.995 ;
      RECT 9.34 1.27 9.53 1.46 ;
      RECT 9.85 0.66 10.04 0.85 ;
      RECT 9.85 1.725 10.04 1.915 ;
      RECT 9.85 2.805 10.04 2.995 ;
      RECT 10.36 0.66 10.55 0.85 ;
      RECT 10.36 2.805 10.55 2.995 ;
      RECT 11.635 1.725 11.825 1.915 ;
    LAYER Metal2 ;
      RECT 1.035 1.675 1.235 1.72 ;
      RECT 1.035 1.72 2.195 1.92 ;
      RECT 1.035 1.92 1.235 1.965 ;
      RECT 2.195 0.61 2.395 3.045 ;
      RECT 2.705 0.61 2.905 0.655 ;
      RECT 2.705 0.655 4.745 0.855 ;
      RECT 2.705 0.855 2.905 0.9 ;
      RECT 2.705 2.755 2.905 2.8 ;
      RECT 2.705 2.8 4.745 3 ;
      RECT 2.705 3 2.905 3.045 ;
      RECT 3.725 0.61 3.925 0.655 ;
      RECT 3.725 0.855 3.925 0.9 ;
      RECT 3.725 2.755 3.925 2.8 ;
      RECT 3.725 3 3.925 3.045 ;
      RECT 4.745 0.61 4.945 0.9 ;
      RECT 4.745 2.755 4.945 3.045 ;
      RECT 5.765 2.755 5.965 3.045 ;
      RECT 5.965 2.8 6.475 3 ;
      RECT 6.275 0.61 6.475 1.265 ;
      RECT 6.275 1.265 8.06 1.465 ;
      RECT 6.275 1.465 6.475 2.8 ;
      RECT 6.785 0.61 6.985 0.655 ;
      RECT 6.785 0.655 7.805 0.855 ;
      RECT 6.785 0.855 6.985 0.9 ;
      RECT 7.805 0.61 8.005 0.9 ;
      RECT 7.805 2.175 8.005 3.045 ;
      RECT 8.005 2.175 8.67 2.375 ;
      RECT 8.06 1.22 8.26 1.51 ;
      RECT 8.315 0.61 8.515 0.9 ;
      RECT 8.47 0.9 8.67 2.175 ;
      RECT 8.515 0.655 8.67 0.9 ;
      RECT 8.825 2.755 9.025 3.045 ;
      RECT 9.025 2.8 9.535 3 ;
      RECT 9.335 1.22 9.535 2.8 ;
      RECT 9.845 0.61 10.045 3.045 ;
      RECT 10.355 0.61 10.555 1.72 ;
      RECT 10.355 1.72 11.63 1.92 ;
      RECT 10.355 1.92 10.555 3.045 ;
      RECT 11.63 1.675 11.83 1.965 ;
  END
END dvt_fa_2

END LIBRARY
