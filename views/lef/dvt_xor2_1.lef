VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dvt_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dvt_xor2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.395 0.34 1.965 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.234 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.175 0.705 1.385 0.995 ;
        RECT 1.175 2.595 1.385 2.885 ;
        RECT 1.2 0.495 1.36 0.705 ;
        RECT 1.2 0.995 1.36 1.06 ;
        RECT 1.2 2.58 1.36 2.595 ;
        RECT 1.2 2.885 1.36 3.18 ;
        RECT 2.645 1.83 3 2.12 ;
      LAYER Via1 ;
        RECT 1.185 0.755 1.375 0.945 ;
        RECT 1.185 2.645 1.375 2.835 ;
        RECT 2.8 1.88 2.99 2.07 ;
      LAYER Metal2 ;
        RECT 0.67 0.75 1.18 0.95 ;
        RECT 0.67 0.95 0.87 2.64 ;
        RECT 0.67 2.64 1.18 2.84 ;
        RECT 0.67 2.84 0.87 3.095 ;
        RECT 0.67 3.095 2.795 3.295 ;
        RECT 1.18 0.705 1.38 0.995 ;
        RECT 1.18 2.595 1.38 2.885 ;
        RECT 2.795 1.83 2.995 3.295 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.355 0.55 3.515 1.15 ;
        RECT 3.355 1.895 3.625 2.055 ;
        RECT 3.355 2.055 3.515 3.27 ;
        RECT 3.465 1.15 3.625 1.895 ;
        RECT 3.515 0.77 3.625 1.15 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.22 0.34 0.93 ;
      RECT 0.18 2.27 0.34 3.56 ;
      RECT 0.69 0.625 0.85 1.36 ;
      RECT 0.69 1.36 1.965 1.52 ;
      RECT 0.69 1.52 0.85 2.15 ;
      RECT 0.69 2.15 1.455 2.31 ;
      RECT 0.69 2.31 0.85 3.21 ;
      RECT 1.455 2.1 1.615 2.36 ;
      RECT 1.685 0.705 1.895 0.995 ;
      RECT 1.685 2.595 1.895 2.885 ;
      RECT 1.71 0.495 1.87 0.705 ;
      RECT 1.71 0.995 1.87 1.06 ;
      RECT 1.71 2.58 1.87 2.595 ;
      RECT 1.71 2.885 1.87 3.18 ;
      RECT 1.965 1.31 2.125 1.57 ;
      RECT 2.305 0.55 2.465 3.24 ;
      RECT 2.815 0.22 2.975 1.15 ;
      RECT 2.815 1.395 3.075 1.555 ;
      RECT 2.815 2.3 2.975 3.56 ;
      RECT 3.075 1.33 3.285 1.62 ;
    LAYER Via1 ;
      RECT 1.695 0.755 1.885 0.945 ;
      RECT 1.695 2.645 1.885 2.835 ;
      RECT 3.085 1.38 3.275 1.57 ;
    LAYER Metal2 ;
      RECT 1.69 0.705 1.89 1.375 ;
      RECT 1.69 1.375 3.08 1.575 ;
      RECT 1.69 1.575 1.89 2.885 ;
      RECT 3.08 1.33 3.28 1.62 ;
  END
END dvt_xor2_1

END LIBRARY
