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
        RECT 0.14 0.4 0.55 0.62 ;
    END
  END AT
  PIN AF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.72 1.445 4.98 1.795 ;
    END
  END AF
  PIN BT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 1.565 1.155 1.915 ;
    END
  END BT
  PIN BF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.87 1.865 4.13 2.215 ;
    END
  END BF
  PIN YT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 0.8 2.515 1.3 ;
        RECT 2.255 2.32 2.515 3.16 ;
        RECT 2.305 1.3 2.465 2.32 ;
    END
  END YT
  PIN YF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.765 0.8 3.025 1.3 ;
        RECT 2.765 2.32 3.025 3.16 ;
        RECT 2.815 1.3 2.975 2.32 ;
    END
  END YF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.215 2.63 0.475 3.13 ;
        RECT 0.265 3.13 0.425 3.56 ;
        RECT 1.235 2.63 1.495 2.68 ;
        RECT 1.235 2.68 2.005 2.84 ;
        RECT 1.235 2.84 1.495 3.13 ;
        RECT 1.285 3.13 1.445 3.56 ;
        RECT 1.745 2.32 2.005 2.68 ;
        RECT 1.745 2.84 2.005 3.16 ;
        RECT 3.275 2.32 3.535 2.68 ;
        RECT 3.275 2.68 4.045 2.84 ;
        RECT 3.275 2.84 3.535 3.16 ;
        RECT 3.325 3.16 3.485 3.56 ;
        RECT 3.785 2.63 4.045 2.68 ;
        RECT 3.785 2.84 4.045 3.13 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 1.235 0.8 1.495 0.82 ;
        RECT 1.235 0.82 2.005 0.98 ;
        RECT 1.235 0.98 1.495 1.3 ;
        RECT 1.285 0.22 1.445 0.8 ;
        RECT 1.745 0.8 2.005 0.82 ;
        RECT 1.745 0.98 2.005 1.3 ;
        RECT 3.275 0.8 3.535 1.3 ;
        RECT 3.325 0.22 3.485 0.8 ;
        RECT 3.785 0.8 4.045 0.96 ;
        RECT 3.835 0.22 3.995 0.8 ;
        RECT 4.805 0.8 5.065 0.96 ;
        RECT 4.855 0.22 5.015 0.8 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.215 0.8 0.475 1.12 ;
      RECT 0.215 1.12 0.68 1.3 ;
      RECT 0.52 1.3 0.68 2.26 ;
      RECT 0.52 2.26 1.53 2.42 ;
      RECT 0.725 2.63 0.985 3.13 ;
      RECT 0.775 2.42 0.935 2.63 ;
      RECT 1.37 1.96 2.125 2.12 ;
      RECT 1.37 2.12 1.53 2.26 ;
      RECT 1.965 1.67 2.125 1.96 ;
      RECT 3.155 1.48 4.505 1.64 ;
      RECT 3.155 1.64 3.315 1.93 ;
      RECT 4.295 0.8 4.555 0.96 ;
      RECT 4.345 0.96 4.505 1.48 ;
      RECT 4.345 1.64 4.505 2.8 ;
      RECT 4.345 2.8 5.065 2.96 ;
      RECT 4.805 2.63 5.065 2.8 ;
      RECT 4.805 2.96 5.065 3.13 ;
  END
END owddl_and2

END LIBRARY
