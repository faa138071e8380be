# ------------------------------------------------------------------------------
# old_dcvspg_fa_carry.lef  View of dcvspg_fa_carry before the Metal2 exits
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvspg_fa_carry
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvspg_fa_carry 0 0 ;
  SIZE 9.6 BY 3.36 ;
  SYMMETRY X Y ;
  SITE ebpass_site ;
  PIN A
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.315 1.345 0.525 ;
        RECT 1.12 0.34 1.355 0.5 ;
        RECT 1.195 0.34 1.355 1.27 ;
        RECT 1.195 0.705 1.355 1.27 ;
    END
  END A
  PIN A_N
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.705 0.34 7.865 1.27 ;
        RECT 7.705 0.34 8 0.5 ;
        RECT 7.705 0.705 7.865 1.27 ;
        RECT 7.775 0.315 8.065 0.525 ;
    END
  END A_N
  PIN B
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 1.95 1.17 2.25 ;
        RECT 1.89 1.95 2.19 2.25 ;
        RECT 6.705 2.02 7.275 2.18 ;
        RECT 6.815 1.995 7.105 2.205 ;
        RECT 6.87 1.95 7.17 2.25 ;
        RECT 7.89 1.95 8.19 2.25 ;
      LAYER Metal2 ;
        RECT 0.875 2 8.185 2.2 ;
    END
  END B
  PIN B_N
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.6 0.66 1.76 ;
        RECT 0.095 1.575 0.385 1.785 ;
        RECT 0.36 1.53 0.66 1.83 ;
        RECT 1.38 1.53 1.68 1.83 ;
        RECT 7.38 1.53 7.68 1.83 ;
        RECT 8.4 1.53 8.7 1.83 ;
      LAYER Metal2 ;
        RECT 0.365 1.58 8.695 1.78 ;
    END
  END B_N
  PIN CI
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.98 0.34 4.24 0.5 ;
        RECT 4.03 0.34 5.21 0.5 ;
        RECT 4.415 0.315 4.705 0.525 ;
        RECT 5 0.34 5.26 0.5 ;
    END
  END CI
  PIN CI_N
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.895 0.34 3.465 0.5 ;
        RECT 2.975 0.315 3.265 0.525 ;
        RECT 3.09 2.37 3.39 2.67 ;
        RECT 3.11 0.34 3.37 0.5 ;
        RECT 5.85 2.37 6.15 2.67 ;
      LAYER Metal2 ;
        RECT 3.095 2.42 6.145 2.62 ;
    END
  END CI_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.455 1.155 3.745 1.365 ;
        RECT 3.52 1.18 3.755 1.34 ;
        RECT 3.595 0.705 3.755 1.27 ;
        RECT 3.595 0.705 3.755 1.34 ;
        RECT 3.595 0.705 3.755 1.97 ;
        RECT 3.595 1.81 3.755 2.81 ;
        RECT 3.595 1.81 5.17 1.97 ;
        RECT 3.595 2.55 3.755 2.81 ;
        RECT 4.96 1.81 5.22 1.97 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.015 2.18 4.275 2.34 ;
        RECT 4.065 2.18 5.645 2.34 ;
        RECT 5.485 0.34 5.645 1.27 ;
        RECT 5.485 0.34 6.08 0.5 ;
        RECT 5.485 0.705 5.645 1.27 ;
        RECT 5.485 0.705 5.645 2.34 ;
        RECT 5.485 2.18 5.645 2.81 ;
        RECT 5.485 2.55 5.645 2.81 ;
        RECT 5.855 0.315 6.145 0.525 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.23 9.6 3.49 ;
        RECT 2.395 0.705 2.555 1.27 ;
        RECT 2.395 0.705 2.555 3.36 ;
        RECT 4.54 2.55 4.7 3.36 ;
        RECT 8.905 0.705 9.065 1.27 ;
        RECT 8.905 0.705 9.065 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 9.6 0.13 ;
        RECT 0.175 0 0.335 1.27 ;
        RECT 6.685 0 6.845 1.27 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.62 1.135 0.91 1.345 ;
      RECT 0.685 0.705 0.845 1.27 ;
      RECT 0.685 0.705 0.845 1.345 ;
      RECT 1.64 0.725 1.93 0.935 ;
      RECT 1.705 0.705 1.865 1.27 ;
      RECT 2.84 1.135 3.13 1.345 ;
      RECT 2.905 0.705 3.065 1.27 ;
      RECT 2.905 0.705 3.065 1.345 ;
      RECT 4.22 0.725 4.51 0.935 ;
      RECT 4.285 0.705 4.445 1.27 ;
      RECT 4.73 1.135 5.02 1.345 ;
      RECT 4.795 0.705 4.955 1.27 ;
      RECT 4.795 0.705 4.955 1.345 ;
      RECT 6.11 0.725 6.4 0.935 ;
      RECT 6.175 0.705 6.335 1.27 ;
      RECT 7.13 1.135 7.42 1.345 ;
      RECT 7.195 0.705 7.355 1.27 ;
      RECT 7.195 0.705 7.355 1.345 ;
      RECT 8.15 0.725 8.44 0.935 ;
      RECT 8.215 0.705 8.375 1.27 ;
    LAYER Metal2 ;
      RECT 0.62 1.14 0.91 1.34 ;
      RECT 0.62 1.14 3.13 1.34 ;
      RECT 1.64 0.73 1.93 0.93 ;
      RECT 1.64 0.73 4.51 0.93 ;
      RECT 2.84 1.14 3.13 1.34 ;
      RECT 4.22 0.73 4.51 0.93 ;
      RECT 4.73 1.14 5.02 1.34 ;
      RECT 4.73 1.14 7.42 1.34 ;
      RECT 6.11 0.73 6.4 0.93 ;
      RECT 6.11 0.73 8.44 0.93 ;
      RECT 7.13 1.14 7.42 1.34 ;
      RECT 8.15 0.73 8.44 0.93 ;
  END
END dcvspg_fa_carry

END LIBRARY
