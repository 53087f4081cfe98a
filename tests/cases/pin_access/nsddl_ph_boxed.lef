# nsddl_ph as icduo drew it at commit 86fc850, before the router kept pin escapes free.
# Its RESET_B pin is walled in by Metal2 on all four sides, so OpenROAD finds no access point.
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
      RECT 1.535 1.37 1.695 1.42 ;
      RECT 1.535 1.42 2.885 1.58 ;
      RECT 1.535 1.58 1.695 1.63 ;
      RECT 2.165 0.8 2.425 0.96 ;
      RECT 2.165 2.73 2.425 3.23 ;
      RECT 2.19 0.96 2.4 1.235 ;
      RECT 2.19 2.485 2.4 2.73 ;
      RECT 2.675 0.8 2.935 0.96 ;
      RECT 2.725 0.96 2.885 1.42 ;
      RECT 2.725 1.58 2.885 2.38 ;
      RECT 2.725 2.38 3.395 2.54 ;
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
      RECT 6.125 1.91 6.285 1.945 ;
      RECT 6.125 1.945 6.565 1.96 ;
      RECT 6.125 1.96 7.22 2.12 ;
      RECT 6.125 2.12 6.565 2.17 ;
      RECT 6.185 1.285 6.395 1.37 ;
      RECT 6.185 1.63 6.395 1.715 ;
      RECT 6.355 2.17 6.565 2.375 ;
      RECT 6.755 0.8 7.015 0.96 ;
      RECT 6.755 2.73 7.015 3.23 ;
      RECT 6.78 0.96 6.99 1.235 ;
      RECT 6.78 2.485 6.99 2.73 ;
      RECT 7.06 2.12 7.22 2.14 ;
      RECT 7.06 2.14 7.475 2.3 ;
      RECT 7.265 0.8 7.525 0.96 ;
      RECT 7.265 2.92 7.525 3.08 ;
      RECT 7.29 0.565 7.5 0.8 ;
      RECT 7.29 0.96 7.5 0.995 ;
      RECT 7.315 2.3 7.475 2.92 ;
      RECT 7.46 1.525 7.67 1.955 ;
      RECT 7.855 2.365 8.065 2.5 ;
      RECT 7.855 2.5 9.03 2.66 ;
      RECT 7.855 2.66 8.065 2.795 ;
      RECT 7.94 1.645 8.15 2.075 ;
      RECT 8.47 1.61 8.63 1.66 ;
      RECT 8.47 1.66 9.37 1.82 ;
      RECT 8.47 1.82 8.63 1.87 ;
      RECT 8.87 2.45 9.03 2.5 ;
      RECT 8.87 2.66 9.03 2.71 ;
      RECT 8.905 0.8 9.165 0.96 ;
      RECT 8.905 3.07 9.165 3.23 ;
      RECT 8.93 0.565 9.14 0.8 ;
      RECT 8.93 0.96 9.14 0.995 ;
      RECT 8.93 2.905 9.14 3.07 ;
      RECT 8.93 3.23 9.14 3.335 ;
      RECT 9.21 1.36 9.625 1.52 ;
      RECT 9.21 1.52 9.37 1.66 ;
      RECT 9.21 1.82 9.37 1.96 ;
      RECT 9.21 1.96 9.88 2.12 ;
      RECT 9.27 2.305 9.48 2.735 ;
      RECT 9.415 0.8 9.675 0.96 ;
      RECT 9.465 0.96 9.625 1.36 ;
      RECT 9.72 2.12 9.88 2.62 ;
      RECT 9.72 2.62 10.135 2.78 ;
      RECT 9.805 1.37 10.73 1.4 ;
      RECT 9.805 1.4 10.05 1.58 ;
      RECT 9.805 1.58 9.965 1.63 ;
      RECT 9.865 0.445 10.075 0.875 ;
      RECT 9.89 0.875 10.05 1.24 ;
      RECT 9.89 1.24 10.73 1.37 ;
      RECT 9.925 3.01 10.185 3.17 ;
      RECT 9.975 2.78 10.135 3.01 ;
      RECT 10.57 1.4 10.73 1.405 ;
      RECT 10.57 1.405 10.84 1.7 ;
      RECT 10.63 1.7 10.84 1.835 ;
      RECT 10.945 3.01 11.205 3.17 ;
      RECT 10.995 2.02 11.665 2.18 ;
      RECT 10.995 2.18 11.155 3.01 ;
      RECT 11.08 0.46 12.535 0.62 ;
      RECT 11.08 0.62 11.24 1.37 ;
      RECT 11.08 1.37 11.325 1.58 ;
      RECT 11.165 1.58 11.325 1.63 ;
      RECT 11.455 0.8 11.715 0.96 ;
      RECT 11.505 0.96 11.715 0.985 ;
      RECT 11.505 0.985 11.775 1.415 ;
      RECT 11.505 1.415 11.665 1.84 ;
      RECT 11.505 1.84 12.26 2 ;
      RECT 11.505 2 11.665 2.02 ;
      RECT 11.565 2.365 11.775 2.45 ;
      RECT 11.565 2.45 11.92 2.71 ;
      RECT 11.565 2.71 11.775 2.795 ;
      RECT 11.965 0.62 12.535 0.875 ;
      RECT 11.965 0.875 12.225 0.96 ;
      RECT 11.965 3.01 12.225 3.17 ;
      RECT 11.99 2.905 12.2 3.01 ;
      RECT 11.99 3.17 12.2 3.335 ;
      RECT 12.1 2 12.26 2.14 ;
      RECT 12.1 2.14 13.165 2.3 ;
      RECT 12.325 0.445 12.535 0.46 ;
      RECT 12.48 1.525 12.69 1.955 ;
      RECT 13.005 2.09 13.165 2.14 ;
      RECT 13.005 2.3 13.165 2.35 ;
      RECT 13.3 0.445 13.51 0.58 ;
      RECT 13.3 0.58 14.155 0.875 ;
      RECT 13.545 1.405 13.755 1.835 ;
      RECT 13.605 0.875 14.155 0.96 ;
      RECT 13.605 3.07 14.155 3.2 ;
      RECT 13.605 3.2 14.095 3.23 ;
      RECT 13.63 2.905 14.155 3.07 ;
      RECT 13.63 3.23 14.095 3.335 ;
      RECT 13.995 0.96 14.155 2.905 ;
    LAYER Metal2 ;
      RECT 2.195 0.875 2.395 0.92 ;
      RECT 2.195 0.92 3.585 1.12 ;
      RECT 2.195 1.12 2.395 2.845 ;
      RECT 3.385 1.12 3.585 1.645 ;
      RECT 5.765 2.495 5.965 3.22 ;
      RECT 6.19 0.38 7.495 0.58 ;
      RECT 6.19 0.58 6.39 1.645 ;
      RECT 6.36 2.015 6.56 3.14 ;
      RECT 6.36 3.14 9.135 3.34 ;
      RECT 6.785 0.875 6.985 1.16 ;
      RECT 6.785 1.16 7.24 1.36 ;
      RECT 6.785 2.555 6.985 2.6 ;
      RECT 6.785 2.6 8.06 2.8 ;
      RECT 6.785 2.8 6.985 2.845 ;
      RECT 7.04 1.36 7.24 1.64 ;
      RECT 7.04 1.64 7.665 1.84 ;
      RECT 7.295 0.58 7.495 0.68 ;
      RECT 7.295 0.68 9.135 0.88 ;
      RECT 7.295 0.88 7.495 0.925 ;
      RECT 7.465 1.595 7.665 1.64 ;
      RECT 7.465 1.84 7.665 2.435 ;
      RECT 7.465 2.435 8.06 2.6 ;
      RECT 7.945 1.715 8.145 1.76 ;
      RECT 7.945 1.76 9.39 1.96 ;
      RECT 7.945 1.96 8.145 2.005 ;
      RECT 8.935 0.38 10.07 0.58 ;
      RECT 8.935 0.58 9.135 0.68 ;
      RECT 8.935 0.88 9.135 0.925 ;
      RECT 8.935 2.975 9.135 3.14 ;
      RECT 9.19 1.28 10.41 1.48 ;
      RECT 9.19 1.48 9.39 1.76 ;
      RECT 9.275 2.375 9.475 2.42 ;
      RECT 9.275 2.42 10.155 2.62 ;
      RECT 9.275 2.62 9.475 2.665 ;
      RECT 9.87 0.58 10.07 0.805 ;
      RECT 9.955 2.62 10.155 2.78 ;
      RECT 9.955 2.78 11.77 2.98 ;
      RECT 10.21 1.04 11.77 1.06 ;
      RECT 10.21 1.06 10.665 1.24 ;
      RECT 10.21 1.24 10.41 1.28 ;
      RECT 10.465 0.62 10.92 0.86 ;
      RECT 10.465 0.86 11.77 1.04 ;
      RECT 10.635 1.475 10.835 1.76 ;
      RECT 10.635 1.76 12.685 1.96 ;
      RECT 11.57 1.06 11.77 1.345 ;
      RECT 11.57 2.435 11.77 2.48 ;
      RECT 11.57 2.48 13.75 2.68 ;
      RECT 11.57 2.68 11.77 2.78 ;
      RECT 11.995 2.975 12.195 3.02 ;
      RECT 11.995 3.02 14.09 3.22 ;
      RECT 11.995 3.22 12.195 3.265 ;
      RECT 12.33 0.515 12.53 0.56 ;
      RECT 12.33 0.56 13.505 0.76 ;
      RECT 12.33 0.76 12.53 0.805 ;
      RECT 12.485 1.595 12.685 1.76 ;
      RECT 13.305 0.515 13.505 0.56 ;
      RECT 13.305 0.76 13.505 0.805 ;
      RECT 13.55 1.475 13.75 2.48 ;
      RECT 13.635 2.975 14.09 3.02 ;
      RECT 13.635 3.22 14.09 3.265 ;
  END
END nsddl_ph

END LIBRARY
