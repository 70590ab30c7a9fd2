VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO INV_2
  CLASS CORE ;
  FOREIGN INV_2 ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 4.08 ;
  SYMMETRY X Y ;
  SITE uvkeep_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.365 0.405 1.955 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.39 0.775 3.655 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 1.38 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 1.38 0.24 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 1.38 0.085 ;
      RECT 0.175 0.085 0.345 1.06 ;
      RECT 1.035 0.085 1.205 1.06 ;
      RECT 0.175 2.255 0.345 3.995 ;
      RECT 1.035 2.255 1.205 3.995 ;
      RECT 0 3.995 1.38 4.165 ;
  END
END INV_2

MACRO TAP_1
  CLASS CORE WELLTAP ;
  FOREIGN TAP_1 ;
  ORIGIN 0 0 ;
  SIZE 0.46 BY 4.08 ;
  SYMMETRY X Y ;
  SITE uvkeep_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 0.46 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 0.46 0.24 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 0.46 0.085 ;
      RECT 0.145 0.085 0.315 0.875 ;
      RECT 0.145 3.205 0.315 3.995 ;
      RECT 0 3.995 0.46 4.165 ;
  END
END TAP_1

MACRO FILL_1
  CLASS CORE SPACER ;
  FOREIGN FILL_1 ;
  ORIGIN 0 0 ;
  SIZE 0.46 BY 4.08 ;
  SYMMETRY X Y ;
  SITE uvkeep_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 0.46 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 0.46 0.24 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 0.46 0.085 ;
      RECT 0 3.995 0.46 4.165 ;
  END
END FILL_1

END LIBRARY
