# ------------------------------------------------------------------------------
# old_dcvspg_fa_carry_x2.lef  View of dcvspg_fa_carry_x2 before the Metal2 exits
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvspg_fa_carry_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvspg_fa_carry_x2 0 0 ;
  SIZE 16.32 BY 3.36 ;
  SYMMETRY X Y ;
  SITE ebpass_site ;
  PIN A
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.655 0.315 10.945 0.525 ;
        RECT 10.72 0.34 10.93 0.5 ;
        RECT 10.77 0.34 10.93 1.27 ;
        RECT 10.77 0.705 10.93 1.27 ;
    END
  END A
  PIN A_N
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.39 0.34 15.55 1.27 ;
        RECT 15.39 0.34 15.68 0.5 ;
        RECT 15.39 0.705 15.55 1.27 ;
        RECT 15.455 0.315 15.745 0.525 ;
    END
  END A_N
  PIN B
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.52 2.44 8.085 2.6 ;
        RECT 7.535 2.37 7.835 2.67 ;
        RECT 7.775 2.415 8.065 2.625 ;
        RECT 10.445 2.37 10.745 2.67 ;
        RECT 11.975 2.37 12.275 2.67 ;
        RECT 15.065 2.37 15.365 2.67 ;
      LAYER Metal2 ;
        RECT 7.54 2.42 15.36 2.62 ;
    END
  END B
  PIN B_N
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.185 1.6 9.75 1.76 ;
        RECT 9.215 1.575 9.505 1.785 ;
        RECT 9.425 1.53 9.725 1.83 ;
        RECT 10.955 1.53 11.255 1.83 ;
        RECT 13.865 1.53 14.165 1.83 ;
        RECT 15.575 1.53 15.875 1.83 ;
      LAYER Metal2 ;
        RECT 9.43 1.58 15.87 1.78 ;
    END
  END B_N
  PIN CI
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.015 0.34 8.58 0.5 ;
        RECT 8.065 0.34 8.325 0.5 ;
        RECT 8.065 2.02 8.325 2.18 ;
        RECT 8.115 2.02 12.715 2.18 ;
        RECT 8.255 0.315 8.545 0.525 ;
        RECT 12.505 2.02 12.765 2.18 ;
    END
  END CI
  PIN CI_N
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.935 2.86 9.195 3.02 ;
        RECT 8.985 2.86 13.585 3.02 ;
        RECT 11.135 2.835 11.425 3.045 ;
        RECT 13.375 2.86 13.635 3.02 ;
    END
  END CI_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.58 1.6 0.74 2.81 ;
        RECT 0.58 1.6 1.76 1.76 ;
        RECT 0.58 2.55 0.74 2.81 ;
        RECT 1.055 1.575 1.345 1.785 ;
        RECT 1.6 0.705 1.76 1.27 ;
        RECT 1.6 0.705 1.76 1.76 ;
        RECT 1.6 1.6 1.76 2.81 ;
        RECT 1.6 2.55 1.76 2.81 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.8 1.6 2.96 2.81 ;
        RECT 2.8 1.6 3.98 1.76 ;
        RECT 2.8 2.55 2.96 2.81 ;
        RECT 3.455 1.575 3.98 1.785 ;
        RECT 3.82 0.705 3.98 1.27 ;
        RECT 3.82 0.705 3.98 1.76 ;
        RECT 3.82 1.6 3.98 2.81 ;
        RECT 3.82 2.55 3.98 2.81 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.23 16.32 3.49 ;
        RECT 1.09 2.55 1.25 3.36 ;
        RECT 2.29 2.55 2.45 3.36 ;
        RECT 3.31 2.55 3.47 3.36 ;
        RECT 4.51 2.55 4.67 3.36 ;
        RECT 5.84 2.55 6 3.36 ;
        RECT 7.17 0.705 7.33 1.27 ;
        RECT 7.17 0.705 7.33 3.36 ;
        RECT 14.37 0.705 14.53 1.27 ;
        RECT 14.37 0.705 14.53 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 16.32 0.13 ;
        RECT 2.29 0 2.45 1.27 ;
        RECT 4.51 0 4.67 1.27 ;
        RECT 9.75 0 9.91 1.27 ;
        RECT 11.79 0 11.95 1.27 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.965 1.95 2.265 2.25 ;
      RECT 4.205 1.6 4.465 1.76 ;
      RECT 4.255 1.6 5.18 1.76 ;
      RECT 4.995 1.535 5.205 1.825 ;
      RECT 5.02 1.535 5.18 2.81 ;
      RECT 5.02 1.6 5.18 2.81 ;
      RECT 5.02 2.55 5.18 2.81 ;
      RECT 5.36 1.95 5.66 2.25 ;
      RECT 6.18 1.53 6.48 1.83 ;
      RECT 6.635 1.955 6.845 2.245 ;
      RECT 6.66 1.955 6.82 2.81 ;
      RECT 6.66 2.55 6.82 2.81 ;
      RECT 7.795 1.135 8.085 1.345 ;
      RECT 7.86 0.705 8.02 1.27 ;
      RECT 7.86 0.705 8.02 1.345 ;
      RECT 8.525 1.535 8.735 1.825 ;
      RECT 8.55 0.705 8.71 1.27 ;
      RECT 8.55 0.705 8.71 1.825 ;
      RECT 9.175 0.725 9.465 0.935 ;
      RECT 9.24 0.705 9.4 1.27 ;
      RECT 10.195 0.725 10.485 0.935 ;
      RECT 10.26 0.705 10.42 1.27 ;
      RECT 11.215 1.135 11.505 1.345 ;
      RECT 11.28 0.705 11.44 1.27 ;
      RECT 11.28 0.705 11.44 1.345 ;
      RECT 12.235 1.135 12.525 1.345 ;
      RECT 12.3 0.705 12.46 1.27 ;
      RECT 12.3 0.705 12.46 1.345 ;
      RECT 12.965 1.955 13.175 2.245 ;
      RECT 12.99 0.705 13.15 1.27 ;
      RECT 12.99 0.705 13.15 2.245 ;
      RECT 13.615 0.725 13.905 0.935 ;
      RECT 13.68 0.705 13.84 1.27 ;
      RECT 14.815 0.725 15.105 0.935 ;
      RECT 14.88 0.705 15.04 1.27 ;
      RECT 15.835 1.135 16.125 1.345 ;
      RECT 15.9 0.705 16.06 1.27 ;
      RECT 15.9 0.705 16.06 1.345 ;
    LAYER Metal2 ;
      RECT 1.97 2 6.885 2.2 ;
      RECT 4.955 1.58 5.245 1.78 ;
      RECT 4.955 1.58 8.775 1.78 ;
      RECT 5.365 2 13.215 2.2 ;
      RECT 6.595 2 6.885 2.2 ;
      RECT 7.795 1.14 8.085 1.34 ;
      RECT 7.795 1.14 11.505 1.34 ;
      RECT 8.485 1.58 8.775 1.78 ;
      RECT 9.175 0.73 9.465 0.93 ;
      RECT 9.175 0.73 10.485 0.93 ;
      RECT 10.195 0.73 10.485 0.93 ;
      RECT 11.215 1.14 11.505 1.34 ;
      RECT 12.235 1.14 12.525 1.34 ;
      RECT 12.235 1.14 16.125 1.34 ;
      RECT 12.925 2 13.215 2.2 ;
      RECT 13.615 0.73 13.905 0.93 ;
      RECT 13.615 0.73 15.105 0.93 ;
      RECT 14.815 0.73 15.105 0.93 ;
      RECT 15.835 1.14 16.125 1.34 ;
  END
END dcvspg_fa_carry_x2

END LIBRARY
