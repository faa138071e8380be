# ------------------------------------------------------------------------------
# rail_track.lef  Pins whose only landings sit on the rail tracks
# ------------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rail_track
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rail_track 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE ebpass_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 -0.105 0.385 0.105 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 3.255 0.865 3.465 ;
    END
  END B
END rail_track

END LIBRARY
