VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nsddl_ph
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nsddl_ph 0 0 ;
  SIZE 14.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.75 1.42 2.16 1.64 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.095 1.805 10.355 2.155 ;
    END
  END RESET_B
  PIN PRE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.065 1.85 3.225 1.9 ;
        RECT 3.065 1.9 3.99 2.06 ;
        RECT 3.065 2.06 3.225 2.11 ;
        RECT 3.83 1.72 4.755 1.88 ;
        RECT 3.83 1.88 3.99 1.9 ;
        RECT 4.205 0.8 4.465 0.96 ;
        RECT 4.205 2.65 4.465 3.15 ;
        RECT 4.255 0.96 4.415 1.18 ;
        RECT 4.255 1.18 5.435 1.34 ;
        RECT 4.255 2.26 5.435 2.42 ;
        RECT 4.255 2.42 4.415 2.65 ;
        RECT 4.595 1.34 4.755 1.72 ;
        RECT 4.595 1.88 4.755 2.26 ;
        RECT 5.225 0.8 5.485 0.96 ;
        RECT 5.225 2.65 5.485 3.15 ;
        RECT 5.275 0.96 5.435 1.18 ;
        RECT 5.275 2.42 5.435 2.65 ;
    END
  END PRE
  PIN DIS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.8 0.385 0.96 ;
        RECT 0.125 2.65 0.385 3.15 ;
        RECT 0.175 0.96 0.335 1.18 ;
        RECT 0.175 1.18 1.355 1.34 ;
        RECT 0.175 1.34 0.335 2.65 ;
        RECT 1.145 0.8 1.405 0.96 ;
        RECT 1.145 2.65 1.405 3.15 ;
        RECT 1.195 0.96 1.355 1.18 ;
        RECT 1.195 1.34 1.355 2.65 ;
    END
  END DIS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.4 4 ;
        RECT 0.635 2.65 0.895 3.15 ;
        RECT 0.685 3.15 0.845 3.56 ;
        RECT 1.655 2.73 1.915 3.23 ;
        RECT 1.705 3.23 1.865 3.56 ;
        RECT 2.675 2.73 2.935 3.23 ;
        RECT 2.725 3.23 2.885 3.56 ;
        RECT 3.695 2.73 3.955 3.23 ;
        RECT 3.745 3.23 3.905 3.56 ;
        RECT 4.715 2.65 4.975 3.15 ;
        RECT 4.765 3.15 4.925 3.56 ;
        RECT 6.245 2.73 6.505 3.23 ;
        RECT 6.295 3.23 6.455 3.56 ;
        RECT 8.085 3.07 8.345 3.23 ;
        RECT 8.135 3.23 8.295 3.56 ;
        RECT 9.415 3.01 9.675 3.17 ;
        RECT 9.465 3.17 9.625 3.56 ;
        RECT 10.435 3.01 10.695 3.17 ;
        RECT 10.485 3.17 10.645 3.56 ;
        RECT 11.455 3.01 11.715 3.17 ;
        RECT 11.505 3.17 11.665 3.56 ;
        RECT 12.785 3.07 13.045 3.23 ;
        RECT 12.835 3.23 12.995 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
        RECT 0.635 0.8 0.895 0.96 ;
        RECT 0.685 0.22 0.845 0.8 ;
        RECT 1.655 0.8 1.915 0.96 ;
        RECT 1.705 0.22 1.865 0.8 ;
        RECT 3.695 0.8 3.955 0.96 ;
        RECT 3.745 0.22 3.905 0.8 ;
        RECT 4.715 0.8 4.975 0.96 ;
        RECT 4.765 0.22 4.925 0.8 ;
        RECT 6.245 0.8 6.505 0.96 ;
        RECT 6.295 0.22 6.455 0.8 ;
        RECT 8.085 0.8 8.345 0.96 ;
        RECT 8.135 0.22 8.295 0.8 ;
        RECT 10.435 0.8 10.695 0.96 ;
        RECT 10.485 0.22 10.645 0.8 ;
        RECT 12.785 0.8 13.045 0.96 ;
        RECT 12.835 0.22 12.995 0.8 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.535 2.03 1.695 2.26 ;
      RECT 1.535 2.26 2.885 2.38 ;
      RECT 1.535 2.38 3.395 2.42 ;
      RECT 2.165 0.8 2.425 0.96 ;
      RECT 2.165 2.73 2.425 2.785 ;
      RECT 2.165 2.785 2.485 3.215 ;
      RECT 2.165 3.215 2.425 3.23 ;
      RECT 2.19 0.96 2.4 1.235 ;
      RECT 2.385 2.08 2.885 2.26 ;
      RECT 2.675 0.8 2.935 0.96 ;
      RECT 2.725 0.96 2.885 2.08 ;
      RECT 2.725 2.42 3.395 2.54 ;
      RECT 3.185 2.73 3.445 3.23 ;
      RECT 3.235 2.54 3.395 2.73 ;
      RECT 3.38 1.285 3.59 1.715 ;
      RECT 5.105 1.67 5.265 1.72 ;
      RECT 5.105 1.72 5.945 1.88 ;
      RECT 5.105 1.88 5.265 1.93 ;
      RECT 5.53 1.88 5.86 2.06 ;
      RECT 5.7 2.06 5.86 2.425 ;
      RECT 5.7 2.425 5.97 2.72 ;
      RECT 5.735 0.8 5.995 0.96 ;
      RECT 5.735 2.72 5.97 2.73 ;
      RECT 5.735 2.73 5.995 3.23 ;
      RECT 5.785 0.96 5.945 1.72 ;
      RECT 6.125 1.37 6.395 1.63 ;
      RECT 6.125 2.03 6.285 2.065 ;
      RECT 6.125 2.065 6.565 2.08 ;
      RECT 6.125 2.08 7.475 2.24 ;
      RECT 6.125 2.24 6.565 2.29 ;
      RECT 6.185 1.285 6.395 1.37 ;
      RECT 6.185 1.63 6.395 1.715 ;
      RECT 6.355 2.29 6.565 2.495 ;
      RECT 6.755 0.8 7.015 0.96 ;
      RECT 6.755 2.73 7.015 3.23 ;
      RECT 6.78 0.96 6.99 1.235 ;
      RECT 6.78 2.485 6.99 2.73 ;
      RECT 7.265 0.8 7.525 0.96 ;
      RECT 7.265 2.92 7.525 3.08 ;
      RECT 7.29 0.565 7.5 0.8 ;
      RECT 7.29 0.96 7.5 0.995 ;
      RECT 7.29 1.345 7.5 1.775 ;
      RECT 7.315 2.24 7.475 2.92 ;
      RECT 7.965 1.18 8.705 1.34 ;
      RECT 7.965 1.34 8.125 1.81 ;
      RECT 8.545 0.46 10.22 0.62 ;
      RECT 8.545 0.62 8.705 1.18 ;
      RECT 8.845 2.245 9.055 2.675 ;
      RECT 8.87 2.675 9.03 2.71 ;
      RECT 8.905 0.8 9.165 0.96 ;
      RECT 8.905 3.07 9.165 3.23 ;
      RECT 8.93 0.96 9.14 1.235 ;
      RECT 8.93 2.905 9.14 3.07 ;
      RECT 8.93 3.23 9.14 3.335 ;
      RECT 8.955 1.235 9.115 1.69 ;
      RECT 9.295 1.91 9.455 1.96 ;
      RECT 9.295 1.96 9.88 2.12 ;
      RECT 9.295 2.12 9.455 2.17 ;
      RECT 9.415 0.8 9.675 0.96 ;
      RECT 9.465 0.96 9.675 1.06 ;
      RECT 9.465 1.06 9.88 1.22 ;
      RECT 9.72 1.22 9.88 1.96 ;
      RECT 9.72 2.12 9.88 2.62 ;
      RECT 9.72 2.62 10.135 2.78 ;
      RECT 9.925 3.01 10.185 3.17 ;
      RECT 9.975 2.78 10.135 3.01 ;
      RECT 10.06 0.62 10.22 1.18 ;
      RECT 10.06 1.18 10.73 1.34 ;
      RECT 10.57 1.34 10.73 1.84 ;
      RECT 10.57 1.84 11.665 2 ;
      RECT 10.945 3.01 11.205 3.17 ;
      RECT 10.995 2 11.155 3.01 ;
      RECT 11.08 0.46 12.51 0.505 ;
      RECT 11.08 0.505 12.535 0.62 ;
      RECT 11.08 0.62 11.24 1.37 ;
      RECT 11.08 1.37 11.325 1.58 ;
      RECT 11.165 1.58 11.325 1.63 ;
      RECT 11.335 2.32 11.665 2.365 ;
      RECT 11.335 2.365 11.69 2.56 ;
      RECT 11.335 2.56 12.175 2.72 ;
      RECT 11.455 0.8 11.715 0.96 ;
      RECT 11.48 2.72 11.69 2.795 ;
      RECT 11.505 0.96 11.665 1.18 ;
      RECT 11.505 1.18 13.19 1.34 ;
      RECT 11.505 1.34 11.665 1.84 ;
      RECT 11.905 1.825 12.115 2.255 ;
      RECT 11.965 0.62 12.535 0.935 ;
      RECT 11.965 0.935 12.225 0.96 ;
      RECT 11.965 3.01 12.225 3.17 ;
      RECT 11.99 2.905 12.2 3.01 ;
      RECT 11.99 3.17 12.2 3.335 ;
      RECT 12.015 2.45 12.175 2.56 ;
      RECT 12.725 1.165 13.19 1.18 ;
      RECT 12.725 1.34 13.19 1.595 ;
      RECT 13.245 2.56 14.155 3.02 ;
      RECT 13.245 3.02 13.865 3.14 ;
      RECT 13.3 3.14 13.865 3.23 ;
      RECT 13.3 3.23 13.51 3.275 ;
      RECT 13.545 1.405 13.755 1.835 ;
      RECT 13.605 0.8 14.155 0.96 ;
      RECT 13.63 0.565 13.84 0.58 ;
      RECT 13.63 0.58 14.155 0.8 ;
      RECT 13.63 0.96 14.155 0.995 ;
      RECT 13.995 0.995 14.155 2.56 ;
    LAYER Metal2 ;
      RECT 2.195 0.875 2.395 0.92 ;
      RECT 2.195 0.92 3.585 1.12 ;
      RECT 2.195 1.12 2.65 1.165 ;
      RECT 2.28 2.855 2.65 3.1 ;
      RECT 2.28 3.1 2.48 3.145 ;
      RECT 2.45 1.165 2.65 2.855 ;
      RECT 3.385 1.12 3.585 1.645 ;
      RECT 5.765 2.495 5.965 3.22 ;
      RECT 6.19 0.44 7.495 0.64 ;
      RECT 6.19 0.64 6.39 1.645 ;
      RECT 6.36 2.135 6.56 3.2 ;
      RECT 6.36 3.2 9.135 3.4 ;
      RECT 6.785 0.875 6.985 1.16 ;
      RECT 6.785 1.16 7.24 1.36 ;
      RECT 6.785 2.555 6.985 2.6 ;
      RECT 6.785 2.6 7.75 2.8 ;
      RECT 6.785 2.8 6.985 2.845 ;
      RECT 7.04 1.36 7.24 1.415 ;
      RECT 7.04 1.415 7.495 1.46 ;
      RECT 7.04 1.46 7.75 1.66 ;
      RECT 7.295 0.64 7.495 0.68 ;
      RECT 7.295 0.68 9.135 0.88 ;
      RECT 7.295 0.88 7.495 0.925 ;
      RECT 7.295 1.66 7.75 1.705 ;
      RECT 7.55 1.705 7.75 2 ;
      RECT 7.55 2 9.39 2.2 ;
      RECT 7.55 2.2 7.75 2.6 ;
      RECT 8.285 0.44 11.26 0.64 ;
      RECT 8.285 0.64 9.135 0.68 ;
      RECT 8.525 0.88 9.135 1 ;
      RECT 8.85 2.2 9.39 2.42 ;
      RECT 8.85 2.42 10.325 2.605 ;
      RECT 8.935 1 9.135 1.165 ;
      RECT 8.935 2.975 9.135 3.2 ;
      RECT 9.19 2.605 10.325 2.62 ;
      RECT 10.125 2.62 10.325 2.84 ;
      RECT 10.125 2.84 11.685 3.04 ;
      RECT 11.06 0.64 11.26 1.94 ;
      RECT 11.06 1.94 12.11 2.14 ;
      RECT 11.485 2.435 11.685 2.48 ;
      RECT 11.485 2.48 13.75 2.68 ;
      RECT 11.485 2.68 11.685 2.84 ;
      RECT 11.91 1.895 12.11 1.94 ;
      RECT 11.91 2.14 12.11 2.185 ;
      RECT 11.995 2.975 13.505 3.16 ;
      RECT 11.995 3.16 12.605 3.4 ;
      RECT 12.33 0.38 13.92 0.58 ;
      RECT 12.33 0.58 12.53 0.865 ;
      RECT 12.405 2.96 13.505 2.975 ;
      RECT 12.73 1.235 13.185 1.525 ;
      RECT 12.985 1.525 13.185 1.615 ;
      RECT 13.305 2.915 13.505 2.96 ;
      RECT 13.305 3.16 13.505 3.205 ;
      RECT 13.55 1.475 13.75 2.48 ;
      RECT 13.635 0.58 13.92 0.88 ;
      RECT 13.635 0.88 13.835 0.925 ;
  END
END nsddl_ph

END LIBRARY
