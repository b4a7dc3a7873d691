VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE guvora_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END guvora_site

MACRO INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN INV_X1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE guvora_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.75 1.09 2.01 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 3.175 1.825 3.435 ;
        RECT 1.37 0.605 1.53 3.175 ;
        RECT 1.37 3.435 1.53 4.315 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
        RECT 0.39 2.3 0.55 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.39 0.22 0.55 1.46 ;
    END
  END VSS
END INV_X1

MACRO FILL
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN FILL 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE guvora_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.48 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END FILL

MACRO MAJ3_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN MAJ3_X1 0 0 ;
  SIZE 6.24 BY 5.04 ;
  SYMMETRY X Y ;
  SITE guvora_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.585 1.57 4.655 1.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.585 1.98 4.655 2.19 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.57 1.405 1.78 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.295 2.71 5.915 2.92 ;
        RECT 5.915 0.74 6.075 4.26 ;
        RECT 6.075 2.71 6.15 2.92 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 6.24 5.26 ;
        RECT 4.935 3.225 5.095 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 4.935 0.22 5.095 1.025 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.165 0.44 3.955 0.6 ;
      RECT 0.165 0.6 0.325 1.365 ;
      RECT 0.165 2.52 0.325 4.44 ;
      RECT 0.165 4.44 3.955 4.6 ;
      RECT 1.145 0.785 1.305 1.39 ;
      RECT 1.145 2.37 1.305 3.8 ;
      RECT 1.305 1.23 5.425 1.39 ;
      RECT 1.305 2.37 5.585 2.53 ;
      RECT 2.945 0.785 3.295 1.045 ;
      RECT 2.975 2.86 3.265 3.8 ;
      RECT 3.955 0.44 4.115 1.025 ;
      RECT 3.955 2.86 4.115 4.6 ;
      RECT 5.425 1.23 5.585 2.37 ;
    LAYER Metal2 ;
      RECT 3.02 -0.145 3.22 1.035 ;
      RECT 3.02 3.55 3.22 5.185 ;
  END
END MAJ3_X1

END LIBRARY
