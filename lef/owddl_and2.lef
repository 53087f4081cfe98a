VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO owddl_and2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN owddl_and2 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN AT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.18 0.4 2.59 0.62 ;
    END
  END AT
  PIN AF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.85 1.325 3.11 1.675 ;
    END
  END AF
  PIN BT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.16 2.02 1.57 2.24 ;
    END
  END BT
  PIN BF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.7 1.325 3.96 1.675 ;
    END
  END BF
  PIN YT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 0.8 0.475 1.3 ;
        RECT 0.215 2.29 0.475 3.13 ;
        RECT 0.265 1.3 0.425 2.29 ;
    END
  END YT
  PIN YF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.805 0.8 5.065 1.3 ;
        RECT 4.805 2.29 5.065 3.13 ;
        RECT 4.855 1.3 5.015 2.29 ;
    END
  END YF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.725 2.29 0.985 2.62 ;
        RECT 0.725 2.62 1.495 2.78 ;
        RECT 0.725 2.78 0.985 3.13 ;
        RECT 0.775 3.13 0.935 3.56 ;
        RECT 1.235 2.59 1.495 2.62 ;
        RECT 1.235 2.78 1.495 3.09 ;
        RECT 2.255 2.59 2.515 3.09 ;
        RECT 2.305 3.09 2.465 3.56 ;
        RECT 3.785 2.375 4.045 2.38 ;
        RECT 3.785 2.38 4.555 2.54 ;
        RECT 3.785 2.54 4.045 3.215 ;
        RECT 3.835 3.215 3.995 3.56 ;
        RECT 4.295 2.29 4.555 2.38 ;
        RECT 4.295 2.54 4.555 3.13 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.725 0.8 0.985 1.3 ;
        RECT 0.775 0.22 0.935 0.8 ;
        RECT 1.235 0.8 1.495 0.96 ;
        RECT 1.285 0.22 1.445 0.8 ;
        RECT 2.765 0.8 3.025 0.96 ;
        RECT 2.815 0.22 2.975 0.8 ;
        RECT 3.785 0.8 4.045 0.96 ;
        RECT 3.835 0.22 3.995 0.8 ;
        RECT 4.295 0.8 4.555 1.3 ;
        RECT 4.345 0.22 4.505 0.8 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.775 1.61 0.935 1.66 ;
      RECT 0.775 1.66 2.465 1.82 ;
      RECT 0.775 1.82 0.935 1.87 ;
      RECT 1.745 2.59 2.005 3.09 ;
      RECT 1.795 1.82 1.955 2.59 ;
      RECT 2.255 0.8 2.515 0.96 ;
      RECT 2.305 0.96 2.465 1.66 ;
      RECT 2.765 2.365 3.025 3.205 ;
      RECT 2.815 1.9 4.505 2.06 ;
      RECT 2.815 2.06 2.975 2.365 ;
      RECT 3.275 0.8 3.535 0.96 ;
      RECT 3.325 0.96 3.485 1.9 ;
      RECT 4.345 1.67 4.505 1.9 ;
  END
END owddl_and2

END LIBRARY
