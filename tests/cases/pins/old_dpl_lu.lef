# ------------------------------------------------------------------------------
# old_dpl_lu.lef  View of dpl_lu before the Metal2 exits
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dpl_lu
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dpl_lu 0 0 ;
  SIZE 14.4 BY 3.36 ;
  SYMMETRY X Y ;
  SITE ebpass_site ;
  PIN A
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.88 0.705 2.04 2.81 ;
        RECT 1.88 0.705 2.04 3.02 ;
        RECT 1.88 2.835 2.305 3.045 ;
    END
  END A
  PIN A_N
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.375 1.155 5.87 1.365 ;
        RECT 5.71 0.705 5.87 2.81 ;
    END
  END A_N
  PIN B
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.1 2.03 9.36 2.19 ;
        RECT 9.125 2.375 9.335 2.665 ;
        RECT 9.15 2.03 9.31 2.665 ;
        RECT 13.535 2.415 13.825 2.625 ;
        RECT 13.55 2.03 13.81 2.19 ;
        RECT 13.575 2.375 13.785 2.665 ;
        RECT 13.6 2.03 13.76 2.6 ;
        RECT 13.6 2.03 13.76 2.665 ;
      LAYER Metal2 ;
        RECT 9.085 2.42 9.375 2.62 ;
        RECT 9.085 2.42 13.825 2.62 ;
        RECT 13.535 2.42 13.825 2.62 ;
    END
  END B
  PIN B_N
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.255 0.315 8.545 0.525 ;
        RECT 8.255 2.415 8.545 2.625 ;
        RECT 8.27 2.03 8.53 2.19 ;
        RECT 8.32 0.315 8.48 2.19 ;
        RECT 8.32 0.34 8.48 2.19 ;
        RECT 8.32 0.34 8.48 2.6 ;
        RECT 8.32 0.34 9.36 0.5 ;
        RECT 12.705 0.315 12.995 0.525 ;
        RECT 12.72 2.03 12.98 2.19 ;
        RECT 12.77 0.315 12.93 2.19 ;
        RECT 12.77 0.34 12.93 2.19 ;
        RECT 12.77 0.34 13.81 0.5 ;
      LAYER Metal2 ;
        RECT 8.255 0.32 8.545 0.52 ;
        RECT 8.255 0.32 12.995 0.52 ;
        RECT 12.705 0.32 12.995 0.52 ;
    END
  END B_N
  PIN S0
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.835 0.385 3.045 ;
        RECT 0.155 0.315 0.445 0.525 ;
        RECT 0.22 0.315 0.38 2.81 ;
        RECT 0.22 0.705 0.38 2.81 ;
        RECT 0.22 0.705 0.38 3.02 ;
        RECT 2.23 0.315 2.52 0.525 ;
        RECT 2.245 2.03 2.505 2.19 ;
        RECT 2.295 0.315 2.455 2.19 ;
        RECT 2.295 0.34 2.455 2.19 ;
        RECT 2.295 0.34 3.335 0.5 ;
        RECT 6.06 0.315 6.35 0.525 ;
        RECT 6.075 2.03 6.335 2.19 ;
        RECT 6.125 0.315 6.285 2.19 ;
        RECT 6.125 0.34 6.285 2.19 ;
        RECT 6.125 0.34 7.165 0.5 ;
      LAYER Metal2 ;
        RECT 0.155 0.32 0.445 0.52 ;
        RECT 0.155 0.32 6.35 0.52 ;
        RECT 2.23 0.32 2.52 0.52 ;
        RECT 6.06 0.32 6.35 0.52 ;
    END
  END S0
  PIN S0_N
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.06 0.735 3.35 0.945 ;
        RECT 3.075 2.03 3.335 2.19 ;
        RECT 3.125 0.735 3.285 2.19 ;
        RECT 3.935 2.835 4.225 3.045 ;
        RECT 4.025 0.695 4.235 0.985 ;
        RECT 4.05 0.695 4.21 2.81 ;
        RECT 4.05 0.705 4.21 2.81 ;
        RECT 4.05 0.705 4.21 3.02 ;
        RECT 6.89 0.735 7.18 0.945 ;
        RECT 6.905 2.03 7.165 2.19 ;
        RECT 6.955 0.735 7.115 2.19 ;
      LAYER Metal2 ;
        RECT 3.06 0.74 3.35 0.94 ;
        RECT 3.06 0.74 7.18 0.94 ;
        RECT 3.985 0.74 4.275 0.94 ;
        RECT 6.89 0.74 7.18 0.94 ;
    END
  END S0_N
  PIN S1
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.415 2.03 1.675 2.19 ;
        RECT 1.44 2.375 1.65 2.665 ;
        RECT 1.465 2.03 1.625 2.665 ;
        RECT 5.245 2.03 5.505 2.19 ;
        RECT 5.27 2.375 5.48 2.665 ;
        RECT 5.295 2.03 5.455 2.665 ;
        RECT 7.295 2.415 7.585 2.625 ;
        RECT 7.345 2.375 7.555 2.665 ;
        RECT 7.37 0.705 7.53 2.81 ;
      LAYER Metal2 ;
        RECT 1.4 2.42 1.69 2.62 ;
        RECT 1.4 2.42 7.595 2.62 ;
        RECT 5.23 2.42 5.52 2.62 ;
        RECT 7.305 2.42 7.595 2.62 ;
    END
  END S1
  PIN S1_N
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.835 0.865 3.045 ;
        RECT 0.585 2.03 0.845 2.19 ;
        RECT 0.61 1.115 0.82 1.405 ;
        RECT 0.635 0.34 0.795 2.19 ;
        RECT 0.635 0.34 0.795 3.02 ;
        RECT 0.635 0.34 1.675 0.5 ;
        RECT 3.515 1.115 3.725 1.405 ;
        RECT 3.54 0.705 3.7 2.81 ;
        RECT 4.415 2.03 4.675 2.19 ;
        RECT 4.44 1.115 4.65 1.405 ;
        RECT 4.465 0.34 4.625 2.19 ;
        RECT 4.465 0.34 5.505 0.5 ;
      LAYER Metal2 ;
        RECT 0.57 1.16 0.86 1.36 ;
        RECT 0.57 1.16 4.69 1.36 ;
        RECT 3.475 1.16 3.765 1.36 ;
        RECT 4.4 1.16 4.69 1.36 ;
    END
  END S1_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.615 2.835 11.905 3.045 ;
        RECT 11.735 0.705 11.895 2.81 ;
        RECT 11.735 0.705 11.895 3.02 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.075 0.705 10.235 2.81 ;
        RECT 10.075 0.705 10.235 3.02 ;
        RECT 10.075 2.835 10.465 3.045 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.23 14.4 3.49 ;
        RECT 10.905 2.55 11.065 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 14.4 0.13 ;
        RECT 10.905 0 11.065 1.27 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.025 1.535 1.235 1.825 ;
      RECT 1.05 0.705 1.21 2.81 ;
      RECT 2.685 1.965 2.895 2.255 ;
      RECT 2.71 0.705 2.87 2.81 ;
      RECT 4.815 2.835 5.105 3.045 ;
      RECT 4.88 0.705 5.04 2.81 ;
      RECT 4.88 0.705 5.04 3.045 ;
      RECT 6.515 1.115 6.725 1.405 ;
      RECT 6.54 0.705 6.7 2.81 ;
      RECT 7.84 2.835 8.13 3.045 ;
      RECT 7.905 0.705 8.065 2.81 ;
      RECT 7.905 0.705 8.065 3.045 ;
      RECT 8.71 0.695 8.92 0.985 ;
      RECT 8.735 0.695 8.895 2.81 ;
      RECT 8.735 0.705 8.895 2.81 ;
      RECT 9.54 1.965 9.75 2.255 ;
      RECT 9.565 0.705 9.725 2.81 ;
      RECT 10.465 0.695 10.675 0.985 ;
      RECT 10.49 0.695 10.65 2.01 ;
      RECT 10.49 1.75 10.65 2.01 ;
      RECT 11.295 1.965 11.505 2.255 ;
      RECT 11.32 1.72 11.48 2.285 ;
      RECT 11.32 1.75 11.48 2.01 ;
      RECT 12.33 1.535 12.54 1.825 ;
      RECT 12.355 0.705 12.515 2.81 ;
      RECT 13.16 1.965 13.37 2.255 ;
      RECT 13.185 0.705 13.345 2.81 ;
      RECT 13.99 1.115 14.2 1.405 ;
      RECT 14.015 0.705 14.175 2.81 ;
    LAYER Metal2 ;
      RECT 0.985 1.58 1.275 1.78 ;
      RECT 0.985 1.58 12.58 1.78 ;
      RECT 2.645 2.01 2.935 2.21 ;
      RECT 2.645 2.01 9.79 2.21 ;
      RECT 4.815 2.84 5.105 3.04 ;
      RECT 4.815 2.84 8.13 3.04 ;
      RECT 6.475 1.16 6.765 1.36 ;
      RECT 6.475 1.16 14.24 1.36 ;
      RECT 7.84 2.84 8.13 3.04 ;
      RECT 8.67 0.74 8.96 0.94 ;
      RECT 8.67 0.74 10.715 0.94 ;
      RECT 9.5 2.01 9.79 2.21 ;
      RECT 10.425 0.74 10.715 0.94 ;
      RECT 11.255 2.01 11.545 2.21 ;
      RECT 11.255 2.01 13.41 2.21 ;
      RECT 12.29 1.58 12.58 1.78 ;
      RECT 13.12 2.01 13.41 2.21 ;
      RECT 13.95 1.16 14.24 1.36 ;
  END
END dpl_lu

END LIBRARY
