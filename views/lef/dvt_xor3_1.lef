VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dvt_xor3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dvt_xor3_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3133 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.24 0.68 1.29 ;
        RECT 0.52 1.29 1.2 1.45 ;
        RECT 0.52 1.45 0.68 1.5 ;
        RECT 1.2 0.625 1.36 1.225 ;
        RECT 1.2 1.225 1.34 1.45 ;
        RECT 1.34 1.225 1.5 1.485 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.625 0.34 1.755 ;
        RECT 0.18 1.755 1.34 1.915 ;
        RECT 0.18 1.915 0.34 3.18 ;
        RECT 1.34 1.705 1.5 1.965 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.355 2.595 3.565 2.885 ;
        RECT 3.38 0.625 3.54 2.595 ;
        RECT 3.38 2.885 3.54 3.28 ;
        RECT 4.99 1.69 5.2 1.98 ;
        RECT 5.015 1.485 5.175 1.69 ;
      LAYER Via1 ;
        RECT 3.365 2.645 3.555 2.835 ;
        RECT 5 1.74 5.19 1.93 ;
      LAYER Metal2 ;
        RECT 3.36 2.595 3.56 2.885 ;
        RECT 3.56 2.64 4.995 2.84 ;
        RECT 4.995 1.69 5.195 2.84 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.78 0.55 5.94 1.15 ;
        RECT 5.78 2.27 6.05 2.82 ;
        RECT 5.78 2.82 5.94 3.21 ;
        RECT 5.89 1.15 6.05 2.27 ;
        RECT 5.94 0.77 6.05 1.15 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.52 2.095 0.68 2.145 ;
      RECT 0.52 2.145 1.71 2.305 ;
      RECT 0.52 2.305 0.68 2.355 ;
      RECT 0.665 0.705 0.875 0.995 ;
      RECT 0.665 2.595 0.875 2.885 ;
      RECT 0.69 0.495 0.85 0.705 ;
      RECT 0.69 0.995 0.85 1.06 ;
      RECT 0.69 2.58 0.85 2.595 ;
      RECT 0.69 2.885 0.85 3.18 ;
      RECT 1.2 2.305 1.36 3.18 ;
      RECT 1.71 0.55 1.87 3.21 ;
      RECT 2.195 1.69 2.665 1.98 ;
      RECT 2.22 0.22 2.38 1.15 ;
      RECT 2.22 2.27 2.38 3.56 ;
      RECT 2.845 1.69 3.055 1.98 ;
      RECT 2.87 0.5 3.03 1.69 ;
      RECT 2.87 1.98 3.03 3.155 ;
      RECT 3.03 1.225 3.06 1.485 ;
      RECT 3.895 0.705 4.105 0.995 ;
      RECT 3.92 0.625 4.08 0.705 ;
      RECT 3.92 0.995 4.08 3.18 ;
      RECT 4.26 1.815 4.47 2.105 ;
      RECT 4.285 2.105 4.445 2.305 ;
      RECT 4.65 0.55 4.81 3.21 ;
      RECT 5.27 0.22 5.43 1.15 ;
      RECT 5.27 2.27 5.43 3.56 ;
      RECT 5.5 1.69 5.71 1.98 ;
      RECT 5.525 1.485 5.685 1.69 ;
    LAYER Via1 ;
      RECT 0.675 0.755 0.865 0.945 ;
      RECT 0.675 2.645 0.865 2.835 ;
      RECT 2.205 1.74 2.395 1.93 ;
      RECT 2.855 1.74 3.045 1.93 ;
      RECT 3.905 0.755 4.095 0.945 ;
      RECT 4.27 1.865 4.46 2.055 ;
      RECT 5.51 1.74 5.7 1.93 ;
    LAYER Metal2 ;
      RECT 0.67 0.705 0.87 1.735 ;
      RECT 0.67 1.735 2.2 1.935 ;
      RECT 0.67 1.935 0.87 2.885 ;
      RECT 2.2 1.69 2.4 1.98 ;
      RECT 2.85 1.69 3.05 1.98 ;
      RECT 3.05 1.735 4.265 1.935 ;
      RECT 3.9 0.705 4.1 0.995 ;
      RECT 4.1 0.75 5.505 0.95 ;
      RECT 4.265 1.735 4.465 2.105 ;
      RECT 5.505 0.75 5.705 1.98 ;
  END
END dvt_xor3_1

END LIBRARY
