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

MACRO C2_1
  CLASS CORE ;
  FOREIGN C2_1 ;
  ORIGIN 0 0 ;
  SIZE 3.22 BY 4.08 ;
  SYMMETRY X Y ;
  SITE uvkeep_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.29 1.105 2.615 1.275 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 1.645 ;
        RECT 0.86 1.645 2.91 1.815 ;
        RECT 2.445 1.815 2.615 1.955 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.46 0.465 0.79 ;
        RECT 0.145 0.79 0.315 1.985 ;
        RECT 0.145 1.985 2.05 2.155 ;
        RECT 0.145 2.155 0.315 2.575 ;
        RECT 0.145 2.575 0.465 3.585 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.84 3.22 4.32 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 3.22 0.24 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0 -0.085 3.22 0.085 ;
      RECT 0.725 0.085 0.895 0.79 ;
      RECT 2.445 0.085 2.615 0.79 ;
      RECT 1.585 0.46 1.755 0.79 ;
      RECT 2.015 0.46 2.185 0.79 ;
      RECT 2.875 0.46 3.045 0.79 ;
      RECT 0.51 1.025 0.68 1.355 ;
      RECT 0.725 2.575 0.895 3.995 ;
      RECT 1.585 2.575 1.755 3.585 ;
      RECT 2.015 2.575 2.185 3.585 ;
      RECT 2.445 2.575 2.615 3.995 ;
      RECT 2.875 2.575 3.045 3.585 ;
      RECT 0 3.995 3.22 4.165 ;
    LAYER met1 ;
      RECT 1.555 0.48 1.785 1.075 ;
      RECT 1.985 0.48 2.215 0.51 ;
      RECT 2.845 0.48 3.075 0.51 ;
      RECT 1.955 0.51 3.105 0.74 ;
      RECT 1.985 0.74 2.215 0.77 ;
      RECT 2.845 0.74 3.075 0.77 ;
      RECT 0.48 1.045 0.71 1.075 ;
      RECT 0.45 1.075 1.785 1.305 ;
      RECT 0.48 1.305 0.71 1.335 ;
      RECT 1.555 1.305 1.785 3.225 ;
      RECT 1.985 2.935 2.215 2.965 ;
      RECT 2.845 2.935 3.075 2.965 ;
      RECT 1.955 2.965 3.105 3.195 ;
      RECT 1.985 3.195 2.215 3.225 ;
      RECT 2.845 3.195 3.075 3.225 ;
  END
END C2_1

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
