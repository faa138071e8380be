# ------------------------------------------------------------------------------
# via2_lane.lef  Via2 exit on the pin's own Metal2 lane
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO via2_lane
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN via2_lane 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE ebpass_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.155 0.865 1.365 ;
      LAYER Metal2 ;
        RECT 0.33 2.42 1.11 2.62 ;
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
      RECT 0 1.57 1.44 1.77 ;
  END
END via2_lane

END LIBRARY
