# ------------------------------------------------------------------------------
# old_dcvspg_mux2.lef  View of dcvspg_mux2 before the Metal2 exits
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcvspg_mux2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvspg_mux2 0 0 ;
  SIZE 3.84 BY 3.36 ;
  SYMMETRY X Y ;
  SITE ebpass_site ;
  PIN S
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.25 0.34 1.51 0.5 ;
        RECT 1.3 0.34 2.48 0.5 ;
        RECT 1.535 0.315 1.825 0.525 ;
        RECT 2.27 0.34 2.53 0.5 ;
    END
  END S
  PIN S_N
    # control input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.6 0.66 1.76 ;
        RECT 0.095 1.575 0.385 1.785 ;
        RECT 0.36 1.53 0.66 1.83 ;
        RECT 3.12 1.53 3.42 1.83 ;
      LAYER Metal2 ;
        RECT 0.365 1.58 3.415 1.78 ;
    END
  END S_N
  PIN A
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 0.735 0.385 0.945 ;
        RECT 0.16 0.76 0.335 0.92 ;
        RECT 0.175 0.705 0.335 1.27 ;
    END
  END A
  PIN A_N
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.445 0.705 3.605 1.27 ;
        RECT 3.445 0.76 3.68 0.92 ;
        RECT 3.455 0.735 3.745 0.945 ;
    END
  END A_N
  PIN B
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 1.555 0.705 1.715 1.27 ;
        RECT 1.555 0.705 1.715 1.34 ;
        RECT 1.555 1.18 1.76 1.34 ;
    END
  END B
  PIN B_N
    # pass input
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.155 2.305 1.365 ;
        RECT 2.065 0.705 2.225 1.27 ;
        RECT 2.065 0.705 2.225 1.34 ;
        RECT 2.065 1.18 2.24 1.34 ;
    END
  END B_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.865 0.705 1.025 1.27 ;
        RECT 0.865 0.705 1.025 1.34 ;
        RECT 0.865 0.705 1.025 1.97 ;
        RECT 0.865 1.155 1.345 1.365 ;
        RECT 0.865 1.18 1.28 1.34 ;
        RECT 0.865 1.81 1.025 2.81 ;
        RECT 0.865 1.81 2.44 1.97 ;
        RECT 0.865 2.55 1.025 2.81 ;
        RECT 2.23 1.81 2.49 1.97 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.285 2.18 1.545 2.34 ;
        RECT 1.335 2.18 2.915 2.34 ;
        RECT 2.495 1.155 2.785 1.365 ;
        RECT 2.56 1.18 2.915 1.34 ;
        RECT 2.755 0.705 2.915 1.27 ;
        RECT 2.755 0.705 2.915 1.34 ;
        RECT 2.755 0.705 2.915 2.34 ;
        RECT 2.755 2.18 2.915 2.81 ;
        RECT 2.755 2.55 2.915 2.81 ;
    END
  END Z_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.23 3.84 3.49 ;
        RECT 1.81 2.55 1.97 3.36 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 3.84 0.13 ;
    END
  END VSS
END dcvspg_mux2

END LIBRARY
