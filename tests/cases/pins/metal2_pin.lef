# ------------------------------------------------------------------------------
# metal2_pin.lef  Metal2 of another pin at M2.b from the landing
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO metal2_pin
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN metal2_pin 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE ebpass_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 0.735 0.385 0.945 ;
      LAYER Metal2 ;
        RECT 0.14 0.695 0.34 0.985 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 0.735 0.865 0.945 ;
      LAYER Metal2 ;
        RECT 0.55 0.695 0.865 0.985 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.23 0.96 3.49 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.13 0.96 0.13 ;
    END
  END VSS
END metal2_pin

END LIBRARY
