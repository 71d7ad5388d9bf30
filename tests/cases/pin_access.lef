# Test input for cells/lib/pin_access.tcl: made-up macros, written here.
VERSION 5.7 ;
MACRO exact
  SIZE 0.920 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
    END
  END VGND
END exact
MACRO shifted
  SIZE 0.920 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.150 1.105 0.320 1.275 ;
    END
  END A
END shifted
MACRO split
  SIZE 0.920 BY 2.720 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.230 1.275 ;
        RECT 0.230 1.105 0.315 1.275 ;
      LAYER met1 ;
        RECT 0.000 0.000 0.920 2.720 ;
    END
  END A
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 0.920 2.720 ;
  END
END split
