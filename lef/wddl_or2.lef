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
        RECT 2.17 1.445 2.43 1.795 ;
    END
  END AT
  PIN AF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.595 1.925 2.855 2.275 ;
    END
  END AF
  PIN BT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.32 1.865 1.58 2.215 ;
    END
  END BT
  PIN BF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.445 1.565 3.705 1.915 ;
    END
  END BF
  PIN YT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 0.8 0.475 1.3 ;
        RECT 0.215 2.32 0.475 3.16 ;
        RECT 0.265 1.3 0.425 2.32 ;
    END
  END YT
  PIN YF
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.805 0.8 5.065 1.3 ;
        RECT 4.805 2.32 5.065 3.16 ;
        RECT 4.855 1.3 5.015 2.32 ;
    END
  END YF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.725 2.32 0.985 2.68 ;
        RECT 0.725 2.68 1.495 2.84 ;
        RECT 0.725 2.84 0.985 3.16 ;
        RECT 0.775 3.16 0.935 3.56 ;
        RECT 1.235 2.63 1.495 2.68 ;
        RECT 1.235 2.84 1.495 3.13 ;
        RECT 2.765 2.63 3.025 3.13 ;
        RECT 2.815 3.13 2.975 3.56 ;
        RECT 3.785 2.63 4.045 2.68 ;
        RECT 3.785 2.68 4.555 2.84 ;
        RECT 3.785 2.84 4.045 3.13 ;
        RECT 3.835 3.13 3.995 3.56 ;
        RECT 4.295 2.32 4.555 2.68 ;
        RECT 4.295 2.84 4.555 3.16 ;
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
        RECT 2.255 0.8 2.515 0.96 ;
        RECT 2.305 0.22 2.465 0.8 ;
        RECT 3.785 0.8 4.045 0.82 ;
        RECT 3.785 0.82 4.555 0.98 ;
        RECT 3.785 0.98 4.045 1.3 ;
        RECT 3.835 0.22 3.995 0.8 ;
        RECT 4.295 0.8 4.555 0.82 ;
        RECT 4.295 0.98 4.555 1.3 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.605 1.48 1.955 1.64 ;
      RECT 0.605 1.64 0.765 1.93 ;
      RECT 1.745 0.8 2.005 0.96 ;
      RECT 1.795 0.96 1.955 1.48 ;
      RECT 1.795 1.64 1.955 2.8 ;
      RECT 1.795 2.8 2.515 2.96 ;
      RECT 2.255 2.63 2.515 2.8 ;
      RECT 2.255 2.96 2.515 3.13 ;
      RECT 2.765 0.8 3.025 1.12 ;
      RECT 2.765 1.12 3.23 1.3 ;
      RECT 3.07 1.3 3.23 2.26 ;
      RECT 3.07 2.26 4.08 2.42 ;
      RECT 3.275 2.63 3.535 3.13 ;
      RECT 3.325 2.42 3.485 2.63 ;
      RECT 3.92 1.96 4.675 2.12 ;
      RECT 3.92 2.12 4.08 2.26 ;
      RECT 4.515 1.67 4.675 1.96 ;
  END
END wddl_or2

END LIBRARY
