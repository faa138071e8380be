# ------------------------------------------------------------------------------
# old_dcvspg_fa_sum.lef  View of dcvspg_fa_sum before the Metal2 exits
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvspg_fa_sum
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvspg_fa_sum 0 0 ;
  SIZE 10.08 BY 3.36 ;
  SYMMETRY X Y ;
  SITE ebpass_site ;
  PIN A
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.155 0.865 1.365 ;
        RECT 0.62 1.135 0.91 1.345 ;
        RECT 0.64 1.18 0.845 1.34 ;
        RECT 0.685 0.705 0.845 1.27 ;
        RECT 0.685 0.705 0.845 1.34 ;
        RECT 0.685 0.705 0.845 1.345 ;
        RECT 5.93 1.135 6.22 1.345 ;
        RECT 5.995 0.705 6.155 1.27 ;
        RECT 5.995 0.705 6.155 1.345 ;
      LAYER Metal2 ;
        RECT 0.62 1.14 0.91 1.34 ;
        RECT 0.62 1.14 6.22 1.34 ;
        RECT 5.93 1.14 6.22 1.34 ;
    END
  END A
  PIN A_N
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.45 0.34 2.015 0.5 ;
        RECT 1.535 0.315 1.825 0.525 ;
        RECT 1.64 0.315 1.93 0.525 ;
        RECT 1.705 0.315 1.865 1.27 ;
        RECT 1.705 0.705 1.865 1.27 ;
        RECT 6.95 0.315 7.24 0.525 ;
        RECT 7.015 0.315 7.175 1.27 ;
        RECT 7.015 0.705 7.175 1.27 ;
      LAYER Metal2 ;
        RECT 1.64 0.32 1.93 0.52 ;
        RECT 1.64 0.32 7.24 0.52 ;
        RECT 6.95 0.32 7.24 0.52 ;
    END
  END A_N
  PIN B
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 2.86 0.64 3.02 ;
        RECT 0.43 2.86 7.43 3.02 ;
        RECT 1.4 2.86 1.66 3.02 ;
        RECT 3.935 2.835 4.225 3.045 ;
        RECT 6.2 2.86 6.46 3.02 ;
        RECT 7.22 2.86 7.48 3.02 ;
    END
  END B
  PIN B_N
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.825 2.44 1.395 2.6 ;
        RECT 0.87 2.37 1.17 2.67 ;
        RECT 1.055 2.415 1.345 2.625 ;
        RECT 1.89 2.37 2.19 2.67 ;
        RECT 5.67 2.37 5.97 2.67 ;
        RECT 6.69 2.37 6.99 2.67 ;
      LAYER Metal2 ;
        RECT 0.875 2.42 6.985 2.62 ;
    END
  END B_N
  PIN CI
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.575 2.305 1.785 ;
        RECT 2.07 1.6 2.64 1.76 ;
        RECT 2.42 1.6 2.68 1.76 ;
        RECT 2.42 2.44 2.68 2.6 ;
        RECT 2.47 2.44 5.39 2.6 ;
        RECT 5.18 2.44 5.44 2.6 ;
    END
  END CI
  PIN CI_N
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 1.995 4.225 2.205 ;
        RECT 3.975 2.02 4.545 2.18 ;
        RECT 4.31 2.02 4.57 2.18 ;
    END
  END CI_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.88 1.535 3.09 1.825 ;
        RECT 2.905 0.705 3.065 1.27 ;
        RECT 2.905 0.705 3.065 1.825 ;
        RECT 8.18 1.6 8.745 1.76 ;
        RECT 8.255 1.575 8.545 1.785 ;
        RECT 8.375 1.53 8.675 1.83 ;
        RECT 9.65 1.535 9.86 1.825 ;
        RECT 9.675 1.535 9.835 2.81 ;
        RECT 9.675 2.55 9.835 2.81 ;
      LAYER Metal2 ;
        RECT 2.84 1.58 3.13 1.78 ;
        RECT 2.84 1.58 9.9 1.78 ;
        RECT 9.61 1.58 9.9 1.78 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.795 0.705 4.955 1.27 ;
        RECT 4.795 0.705 4.955 2.18 ;
        RECT 4.795 2.02 9.425 2.18 ;
        RECT 7.295 1.995 7.585 2.205 ;
        RECT 8.035 2.02 8.195 2.81 ;
        RECT 8.035 2.55 8.195 2.81 ;
        RECT 9.215 2.02 9.475 2.18 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.23 10.08 3.49 ;
        RECT 8.855 2.55 9.015 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 10.08 0.13 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 0.725 0.4 0.935 ;
      RECT 0.175 0.705 0.335 1.27 ;
      RECT 1.195 0.705 1.355 1.27 ;
      RECT 1.195 0.705 1.355 2.18 ;
      RECT 1.195 2.02 3.755 2.18 ;
      RECT 2.15 0.725 2.44 0.935 ;
      RECT 2.215 0.705 2.375 1.27 ;
      RECT 3.595 0.705 3.755 1.27 ;
      RECT 3.595 0.705 3.755 2.18 ;
      RECT 4.105 0.34 4.265 1.27 ;
      RECT 4.105 0.34 6.665 0.5 ;
      RECT 4.105 0.705 4.265 1.27 ;
      RECT 5.42 0.725 5.71 0.935 ;
      RECT 5.485 0.705 5.645 1.27 ;
      RECT 6.505 0.34 6.665 1.27 ;
      RECT 6.505 0.705 6.665 1.27 ;
      RECT 7.46 0.725 7.75 0.935 ;
      RECT 7.525 0.705 7.685 1.27 ;
    LAYER Metal2 ;
      RECT 0.11 0.73 0.4 0.93 ;
      RECT 0.11 0.73 2.44 0.93 ;
      RECT 2.15 0.73 2.44 0.93 ;
      RECT 5.42 0.73 5.71 0.93 ;
      RECT 5.42 0.73 7.75 0.93 ;
      RECT 7.46 0.73 7.75 0.93 ;
  END
END dcvspg_fa_sum

END LIBRARY
