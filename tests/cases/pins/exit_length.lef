# ------------------------------------------------------------------------------
# exit_length.lef  Exit up from track 3 at its least length
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO exit_length
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN exit_length 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE ebpass_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.155 0.865 1.365 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.23 1.44 3.49 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 1.44 0.13 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0 0.7 1.44 0.9 ;
      RECT 0 2.045 1.44 2.245 ;
  END
END exit_length

END LIBRARY
