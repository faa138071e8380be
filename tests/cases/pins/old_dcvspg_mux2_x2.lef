# ------------------------------------------------------------------------------
# old_dcvspg_mux2_x2.lef  View of dcvspg_mux2_x2 before the Metal2 exits
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvspg_mux2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvspg_mux2_x2 0 0 ;
  SIZE 8.64 BY 3.36 ;
  SYMMETRY X Y ;
  SITE ebpass_site ;
  PIN S
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.65 0.34 3.91 0.5 ;
        RECT 3.7 0.34 4.88 0.5 ;
        RECT 3.935 0.315 4.225 0.525 ;
        RECT 4.67 0.34 4.93 0.5 ;
    END
  END S
  PIN S_N
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 1.6 3.06 1.76 ;
        RECT 2.495 1.575 2.785 1.785 ;
        RECT 2.76 1.53 3.06 1.83 ;
        RECT 5.52 1.53 5.82 1.83 ;
      LAYER Metal2 ;
        RECT 2.765 1.58 5.815 1.78 ;
    END
  END S_N
  PIN A
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 0.735 2.785 0.945 ;
        RECT 2.56 0.76 2.735 0.92 ;
        RECT 2.575 0.705 2.735 1.27 ;
    END
  END A
  PIN A_N
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.845 0.705 6.005 1.27 ;
        RECT 5.845 0.76 6.08 0.92 ;
        RECT 5.855 0.735 6.145 0.945 ;
    END
  END A_N
  PIN B
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 1.155 4.225 1.365 ;
        RECT 3.955 0.705 4.115 1.27 ;
        RECT 3.955 0.705 4.115 1.34 ;
        RECT 3.955 1.18 4.16 1.34 ;
    END
  END B
  PIN B_N
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.415 1.155 4.705 1.365 ;
        RECT 4.465 0.705 4.625 1.27 ;
        RECT 4.465 0.705 4.625 1.34 ;
        RECT 4.465 1.18 4.64 1.34 ;
    END
  END B_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.045 0.705 7.205 1.27 ;
        RECT 7.045 0.705 7.205 1.76 ;
        RECT 7.045 1.575 7.585 1.785 ;
        RECT 7.045 1.6 7.205 2.81 ;
        RECT 7.045 1.6 8.225 1.76 ;
        RECT 7.045 2.55 7.205 2.81 ;
        RECT 8.065 1.6 8.225 2.81 ;
        RECT 8.065 2.55 8.225 2.81 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 1.575 0.865 1.785 ;
        RECT 0.355 1.6 0.515 2.81 ;
        RECT 0.355 1.6 1.535 1.76 ;
        RECT 0.355 2.55 0.515 2.81 ;
        RECT 1.375 0.705 1.535 1.27 ;
        RECT 1.375 0.705 1.535 1.76 ;
        RECT 1.375 1.6 1.535 2.81 ;
        RECT 1.375 2.55 1.535 2.81 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.23 8.64 3.49 ;
        RECT 0.865 2.55 1.025 3.36 ;
        RECT 2.065 2.55 2.225 3.36 ;
        RECT 4.21 2.55 4.37 3.36 ;
        RECT 6.355 2.55 6.515 3.36 ;
        RECT 7.555 2.55 7.715 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 8.64 0.13 ;
        RECT 2.065 0 2.225 1.27 ;
        RECT 6.355 0 6.515 1.27 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.76 2.02 2.02 2.18 ;
      RECT 1.81 2.02 3.425 2.18 ;
      RECT 3.265 0.705 3.425 1.27 ;
      RECT 3.265 0.705 3.425 1.97 ;
      RECT 3.265 1.81 3.425 2.81 ;
      RECT 3.265 1.81 4.84 1.97 ;
      RECT 3.265 2.02 3.425 2.81 ;
      RECT 3.265 2.55 3.425 2.81 ;
      RECT 3.685 2.18 3.945 2.34 ;
      RECT 3.735 2.18 5.315 2.34 ;
      RECT 4.63 1.81 4.89 1.97 ;
      RECT 5.155 0.705 5.315 1.27 ;
      RECT 5.155 0.705 5.315 2.34 ;
      RECT 5.155 2.02 5.315 2.81 ;
      RECT 5.155 2.02 6.77 2.18 ;
      RECT 5.155 2.18 5.315 2.81 ;
      RECT 5.155 2.55 5.315 2.81 ;
      RECT 6.56 2.02 6.82 2.18 ;
  END
END dcvspg_mux2_x2

END LIBRARY
