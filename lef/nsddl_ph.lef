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
        RECT 2.09 0.4 2.5 0.62 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.49 0.4 5.9 0.62 ;
    END
  END RESET_B
  PIN PRE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.065 1.91 3.225 1.96 ;
        RECT 3.065 1.96 3.735 2.12 ;
        RECT 3.065 2.12 3.225 2.17 ;
        RECT 3.575 2.12 3.735 2.26 ;
        RECT 3.575 2.26 5.435 2.42 ;
        RECT 4.205 0.8 4.465 0.96 ;
        RECT 4.205 2.65 4.465 3.15 ;
        RECT 4.255 0.96 4.415 1.18 ;
        RECT 4.255 1.18 5.435 1.34 ;
        RECT 4.255 2.42 4.415 2.65 ;
        RECT 4.595 1.34 4.755 2.26 ;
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
      RECT 1.535 1.37 1.695 1.42 ;
      RECT 1.535 1.42 2.885 1.58 ;
      RECT 1.535 1.58 1.695 1.63 ;
      RECT 2.165 0.8 2.425 0.96 ;
      RECT 2.165 2.73 2.425 2.785 ;
      RECT 2.165 2.785 2.485 3.215 ;
      RECT 2.165 3.215 2.425 3.23 ;
      RECT 2.19 0.96 2.4 1.235 ;
      RECT 2.675 0.8 2.935 0.96 ;
      RECT 2.725 0.96 2.885 1.42 ;
      RECT 2.725 1.58 2.885 2.38 ;
      RECT 2.725 2.38 3.395 2.54 ;
      RECT 3.185 2.73 3.445 3.23 ;
      RECT 3.235 2.54 3.395 2.73 ;
      RECT 3.38 1.285 3.59 1.715 ;
      RECT 4.935 1.67 5.095 1.72 ;
      RECT 4.935 1.72 5.945 1.88 ;
      RECT 4.935 1.88 5.095 1.93 ;
      RECT 5.735 0.8 5.995 0.96 ;
      RECT 5.735 2.73 5.995 3.23 ;
      RECT 5.785 0.96 5.945 1.72 ;
      RECT 5.785 1.88 5.945 2.73 ;
      RECT 6.125 2.15 6.285 2.32 ;
      RECT 6.125 2.32 6.965 2.48 ;
      RECT 6.185 1.525 6.395 1.72 ;
      RECT 6.185 1.72 6.795 1.88 ;
      RECT 6.185 1.88 6.395 1.955 ;
      RECT 6.635 1.36 7.22 1.52 ;
      RECT 6.635 1.52 6.795 1.72 ;
      RECT 6.755 0.8 7.015 0.96 ;
      RECT 6.755 2.73 7.015 2.785 ;
      RECT 6.755 2.785 7.075 3.215 ;
      RECT 6.755 3.215 7.015 3.23 ;
      RECT 6.78 0.565 6.99 0.8 ;
      RECT 6.78 0.96 6.99 0.995 ;
      RECT 6.805 2.14 7.645 2.3 ;
      RECT 6.805 2.3 6.965 2.32 ;
      RECT 7.035 1.705 7.245 2.14 ;
      RECT 7.06 1.18 8.38 1.34 ;
      RECT 7.06 1.34 7.22 1.36 ;
      RECT 7.265 0.8 7.525 0.96 ;
      RECT 7.265 2.92 7.525 3.08 ;
      RECT 7.29 0.565 7.5 0.8 ;
      RECT 7.29 0.96 7.5 0.995 ;
      RECT 7.315 2.74 7.645 2.9 ;
      RECT 7.315 2.9 7.525 2.92 ;
      RECT 7.46 1.525 7.67 1.955 ;
      RECT 7.485 2.3 7.645 2.5 ;
      RECT 7.485 2.5 8.21 2.66 ;
      RECT 7.485 2.66 7.645 2.74 ;
      RECT 7.94 1.885 8.15 2.315 ;
      RECT 8.05 2.66 8.21 2.68 ;
      RECT 8.05 2.68 8.705 2.84 ;
      RECT 8.22 1.34 8.38 1.36 ;
      RECT 8.22 1.36 8.945 1.52 ;
      RECT 8.47 1.79 8.63 1.84 ;
      RECT 8.47 1.84 10.05 2 ;
      RECT 8.47 2 8.63 2.05 ;
      RECT 8.545 2.84 8.705 2.86 ;
      RECT 8.545 2.86 9.115 3.02 ;
      RECT 8.785 1.31 8.945 1.36 ;
      RECT 8.785 1.52 8.945 1.57 ;
      RECT 8.905 0.8 9.165 0.96 ;
      RECT 8.905 3.02 9.115 3.07 ;
      RECT 8.905 3.07 9.165 3.23 ;
      RECT 8.93 0.565 9.14 0.8 ;
      RECT 8.93 0.96 9.14 0.995 ;
      RECT 9.295 2.45 9.65 2.71 ;
      RECT 9.415 0.8 9.88 0.88 ;
      RECT 9.415 0.88 10.05 0.96 ;
      RECT 9.44 1.225 9.65 1.655 ;
      RECT 9.44 2.365 9.65 2.45 ;
      RECT 9.44 2.71 9.65 2.795 ;
      RECT 9.465 0.58 9.88 0.8 ;
      RECT 9.72 0.96 10.05 1.04 ;
      RECT 9.89 1.04 10.05 1.84 ;
      RECT 9.89 2 10.05 2.665 ;
      RECT 9.89 2.665 10.16 2.96 ;
      RECT 9.925 2.96 10.16 3.01 ;
      RECT 9.925 3.01 10.185 3.17 ;
      RECT 10.46 2.125 10.67 2.44 ;
      RECT 10.46 2.44 11.265 2.555 ;
      RECT 10.485 2.555 11.265 2.6 ;
      RECT 10.945 3.01 11.205 3.17 ;
      RECT 10.97 2.6 11.265 2.735 ;
      RECT 10.97 2.735 11.18 3.01 ;
      RECT 11.055 1.525 11.495 1.58 ;
      RECT 11.055 1.58 11.325 1.82 ;
      RECT 11.055 1.82 11.265 1.955 ;
      RECT 11.055 2.305 11.265 2.44 ;
      RECT 11.08 1.955 11.24 2.305 ;
      RECT 11.165 1.42 12.91 1.46 ;
      RECT 11.165 1.46 11.835 1.51 ;
      RECT 11.165 1.51 11.495 1.525 ;
      RECT 11.335 1.24 11.835 1.3 ;
      RECT 11.335 1.3 12.91 1.42 ;
      RECT 11.455 0.8 11.715 0.96 ;
      RECT 11.505 0.96 11.665 1.24 ;
      RECT 11.505 2.45 11.775 2.71 ;
      RECT 11.565 2.365 11.775 2.45 ;
      RECT 11.565 2.71 11.775 2.795 ;
      RECT 11.65 1.705 11.86 2.135 ;
      RECT 11.965 0.8 12.225 0.96 ;
      RECT 11.965 3.01 12.225 3.17 ;
      RECT 11.99 0.625 12.2 0.8 ;
      RECT 11.99 0.96 12.2 1.055 ;
      RECT 11.99 2.845 12.2 3.01 ;
      RECT 11.99 3.17 12.2 3.275 ;
      RECT 12.1 2.08 13.105 2.24 ;
      RECT 12.1 2.24 12.26 2.59 ;
      RECT 12.48 2.425 12.69 2.56 ;
      RECT 12.48 2.56 14.155 2.72 ;
      RECT 12.48 2.72 12.69 2.855 ;
      RECT 12.75 1.46 12.91 1.49 ;
      RECT 12.75 1.49 13.165 1.7 ;
      RECT 12.895 1.945 13.105 2.08 ;
      RECT 12.895 2.24 13.105 2.375 ;
      RECT 13.005 1.7 13.165 1.75 ;
      RECT 13.3 0.625 13.815 0.8 ;
      RECT 13.3 0.8 13.865 1.055 ;
      RECT 13.325 0.58 13.815 0.625 ;
      RECT 13.545 1.405 13.755 1.835 ;
      RECT 13.605 3.07 13.865 3.23 ;
      RECT 13.655 1.055 13.865 1.06 ;
      RECT 13.655 1.06 14.155 1.22 ;
      RECT 13.655 2.72 14.155 3.02 ;
      RECT 13.655 3.02 13.865 3.07 ;
      RECT 13.995 1.22 14.155 2.56 ;
      RECT 14.055 0.445 14.265 0.875 ;
    LAYER Metal2 ;
      RECT 2.195 0.875 2.395 0.92 ;
      RECT 2.195 0.92 2.48 1.165 ;
      RECT 2.28 1.165 2.48 1.4 ;
      RECT 2.28 1.4 3.585 1.6 ;
      RECT 2.28 1.6 2.48 3.38 ;
      RECT 2.28 3.38 5.965 3.58 ;
      RECT 3.385 1.355 3.585 1.4 ;
      RECT 3.385 1.6 3.585 1.645 ;
      RECT 5.765 1.64 6.39 1.84 ;
      RECT 5.765 1.84 5.965 3.38 ;
      RECT 6.19 0.2 14.26 0.4 ;
      RECT 6.19 0.4 6.39 1.64 ;
      RECT 6.19 1.84 6.39 1.885 ;
      RECT 6.615 0.68 6.985 0.925 ;
      RECT 6.615 0.925 6.815 2.855 ;
      RECT 6.615 2.855 7.07 3.1 ;
      RECT 6.785 0.635 6.985 0.68 ;
      RECT 6.87 3.1 7.07 3.2 ;
      RECT 6.87 3.2 8.725 3.4 ;
      RECT 7.04 1.16 7.495 1.36 ;
      RECT 7.04 1.36 7.24 2.065 ;
      RECT 7.295 0.635 7.495 0.68 ;
      RECT 7.295 0.68 9.645 0.88 ;
      RECT 7.295 0.88 7.495 1.16 ;
      RECT 7.465 1.595 7.665 2.54 ;
      RECT 7.465 2.54 8.23 2.74 ;
      RECT 7.945 1.955 8.145 2 ;
      RECT 7.945 2 10.07 2.2 ;
      RECT 7.945 2.2 8.145 2.245 ;
      RECT 8.03 2.74 8.23 3.2 ;
      RECT 8.525 3.4 8.725 3.44 ;
      RECT 8.525 3.44 13.425 3.64 ;
      RECT 8.935 0.635 9.135 0.68 ;
      RECT 8.935 0.88 9.135 0.925 ;
      RECT 9.445 0.88 9.645 0.92 ;
      RECT 9.445 0.92 10.835 1.12 ;
      RECT 9.445 1.12 9.645 1.585 ;
      RECT 9.445 2.435 9.645 3.44 ;
      RECT 9.87 2.2 10.07 2.24 ;
      RECT 9.87 2.24 10.665 2.44 ;
      RECT 9.955 2.735 10.455 3.025 ;
      RECT 10.465 2.195 10.665 2.24 ;
      RECT 10.465 2.44 10.665 2.485 ;
      RECT 10.635 0.62 11.685 0.82 ;
      RECT 10.635 0.82 10.835 0.92 ;
      RECT 10.975 2.795 11.26 3.04 ;
      RECT 10.975 3.04 11.175 3.085 ;
      RECT 11.06 1.595 11.26 2.795 ;
      RECT 11.485 0.82 11.685 1.775 ;
      RECT 11.485 1.775 11.855 2.02 ;
      RECT 11.57 2.435 11.77 2.66 ;
      RECT 11.57 2.66 12.195 2.86 ;
      RECT 11.655 2.02 11.855 2.065 ;
      RECT 11.995 0.695 12.195 0.74 ;
      RECT 11.995 0.74 13.505 0.94 ;
      RECT 11.995 0.94 12.195 0.985 ;
      RECT 11.995 2.86 12.195 3.02 ;
      RECT 11.995 3.02 12.685 3.22 ;
      RECT 12.485 2.495 12.685 3.02 ;
      RECT 12.9 2.015 13.425 2.305 ;
      RECT 13.225 1.52 13.75 1.765 ;
      RECT 13.225 1.765 13.425 2.015 ;
      RECT 13.225 2.305 13.425 3.44 ;
      RECT 13.305 0.695 13.505 0.74 ;
      RECT 13.305 0.94 13.505 0.985 ;
      RECT 13.55 1.475 13.75 1.52 ;
      RECT 14.06 0.4 14.26 0.805 ;
  END
END nsddl_ph

END LIBRARY
