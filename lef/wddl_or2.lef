VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wddl_or2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wddl_or2 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN AT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.445 0.56 1.795 ;
    END
  END AT
  PIN AF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.72 1.565 4.98 1.915 ;
    END
  END AF
  PIN BT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.16 0.4 1.57 0.62 ;
    END
  END BT
  PIN BF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.71 0.4 4.12 0.62 ;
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
        RECT 4.805 2.63 5.065 3.13 ;
        RECT 4.855 3.13 5.015 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.215 0.8 0.475 0.96 ;
        RECT 0.265 0.22 0.425 0.8 ;
        RECT 1.235 0.8 1.495 0.96 ;
        RECT 1.285 0.96 1.495 1 ;
        RECT 1.285 1 2.005 1.16 ;
        RECT 1.745 0.8 2.005 1 ;
        RECT 1.745 1.16 2.005 1.3 ;
        RECT 1.795 0.22 1.955 0.8 ;
        RECT 3.275 0.8 3.535 0.82 ;
        RECT 3.275 0.82 4.045 0.98 ;
        RECT 3.275 0.98 3.535 1.3 ;
        RECT 3.325 0.22 3.485 0.8 ;
        RECT 3.785 0.8 4.045 0.82 ;
        RECT 3.785 0.98 4.045 1.3 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.215 2.63 0.475 2.68 ;
      RECT 0.215 2.68 0.935 2.84 ;
      RECT 0.215 2.84 0.475 3.13 ;
      RECT 0.725 0.8 0.985 0.96 ;
      RECT 0.775 0.96 0.935 1.72 ;
      RECT 0.775 1.72 2.125 1.88 ;
      RECT 0.775 1.88 0.935 2.68 ;
      RECT 1.965 1.67 2.125 1.72 ;
      RECT 1.965 1.88 2.125 1.93 ;
      RECT 3.155 1.67 3.315 1.72 ;
      RECT 3.155 1.72 4.505 1.88 ;
      RECT 3.155 1.88 3.315 1.93 ;
      RECT 4.295 2.63 4.555 3.13 ;
      RECT 4.345 1.12 5.065 1.28 ;
      RECT 4.345 1.28 4.505 1.72 ;
      RECT 4.345 1.88 4.505 2.63 ;
      RECT 4.805 0.8 5.065 1.12 ;
      RECT 4.805 1.28 5.065 1.3 ;
  END
END wddl_or2

END LIBRARY
