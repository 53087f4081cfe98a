VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dnor_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dnor_x1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.21 1.625 0.47 1.975 ;
    END
  END IN
  PIN PRE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.62 2.21 1.78 2.26 ;
        RECT 1.62 2.26 2.205 2.42 ;
        RECT 1.62 2.42 1.78 2.47 ;
        RECT 2.045 1.55 2.205 2.26 ;
    END
  END PRE
  PIN DIS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.06 1.745 1.32 2.095 ;
    END
  END DIS
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.8 0.895 1.3 ;
        RECT 0.685 1.3 0.845 2.92 ;
        RECT 0.685 2.92 1.405 3.08 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
        RECT 1.655 2.92 1.915 3.08 ;
        RECT 1.705 3.08 1.865 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 1.655 0.8 1.915 1.3 ;
        RECT 1.705 0.22 1.865 0.8 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.8 0.385 1.3 ;
      RECT 0.175 0.46 1.355 0.62 ;
      RECT 0.175 0.62 0.385 0.8 ;
      RECT 1.145 0.62 1.355 0.8 ;
      RECT 1.145 0.8 1.405 1.3 ;
  END
END dnor_x1

END LIBRARY
