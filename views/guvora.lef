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
        RECT 0.09 1.66 1.19 1.87 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.05 1.825 2.26 ;
        RECT 1.37 0.73 1.53 2.05 ;
        RECT 1.37 2.26 1.53 4.29 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
        RECT 0.39 2.33 0.55 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.39 0.22 0.55 1.33 ;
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

MACRO DFFR_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DFFR_X1 0 0 ;
  SIZE 17.28 BY 5.04 ;
  SYMMETRY X Y ;
  SITE guvora_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.775 0.73 1.985 ;
        RECT 0.73 1.75 0.94 2.18 ;
        RECT 0.94 1.775 1.53 1.985 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.62 1.775 8.19 1.985 ;
        RECT 8.19 1.75 8.4 2.18 ;
        RECT 8.4 1.775 8.99 1.985 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.17 1.775 5.76 1.985 ;
        RECT 5.76 1.75 5.97 4.165 ;
        RECT 5.97 1.775 6.56 1.985 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.21 0.955 16.825 1.165 ;
        RECT 16.825 0.76 17.035 4.04 ;
        RECT 17.035 0.955 17.19 1.165 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 17.28 5.26 ;
        RECT 1.245 2.38 1.405 4.82 ;
        RECT 5.295 2.38 5.455 4.82 ;
        RECT 7.255 2.325 7.415 4.82 ;
        RECT 8.705 2.305 8.865 4.82 ;
        RECT 13.44 2.4 13.6 4.82 ;
        RECT 15.87 2.4 16.03 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 1.245 0.22 1.405 1.385 ;
        RECT 5.295 0.22 5.455 1.385 ;
        RECT 8.705 0.22 8.865 1.315 ;
        RECT 14.42 0.22 14.58 1.43 ;
        RECT 15.87 0.22 16.03 1.43 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.24 0.595 0.45 1.385 ;
      RECT 0.24 2.235 0.45 2.98 ;
      RECT 1.71 0.595 1.92 2.525 ;
      RECT 2.375 1.64 2.585 2.935 ;
      RECT 2.855 1.86 3.065 3.345 ;
      RECT 3.245 1.125 3.455 3.755 ;
      RECT 3.635 1.64 3.845 3.345 ;
      RECT 4.115 1.86 4.325 2.935 ;
      RECT 4.78 1.005 4.99 2.525 ;
      RECT 6.25 2.235 6.46 3.945 ;
      RECT 6.74 1.75 6.95 3.755 ;
      RECT 7.23 0.8 7.44 1.4 ;
      RECT 7.7 0.595 7.91 1.315 ;
      RECT 7.7 2.305 7.91 3.585 ;
      RECT 9.17 0.595 9.38 2.935 ;
      RECT 9.66 1.055 9.87 3.585 ;
      RECT 10.13 1.055 10.34 3.585 ;
      RECT 10.52 1.64 10.73 3.345 ;
      RECT 11 1.86 11.21 2.935 ;
      RECT 11.39 1.17 11.6 2.66 ;
      RECT 11.78 1.64 11.99 2.935 ;
      RECT 12.26 1.86 12.47 3.345 ;
      RECT 12.925 0.595 13.135 2.01 ;
      RECT 13.905 1.75 14.115 4.165 ;
      RECT 14.395 2.235 14.605 2.665 ;
      RECT 14.865 0.595 15.075 2.66 ;
      RECT 15.355 1.75 15.565 2.525 ;
    LAYER Metal2 ;
      RECT 0.2 0.64 1.96 0.84 ;
      RECT 0.2 2.28 1.96 2.48 ;
      RECT 2.335 2.69 12.03 2.89 ;
      RECT 2.815 3.1 12.51 3.3 ;
      RECT 3.205 3.51 6.99 3.71 ;
      RECT 4.74 1.05 7.48 1.25 ;
      RECT 4.74 2.28 10.38 2.48 ;
      RECT 5.72 3.92 14.155 4.12 ;
      RECT 7.66 0.64 9.42 0.84 ;
      RECT 11.35 2.28 15.605 2.48 ;
      RECT 12.885 0.64 15.115 0.84 ;
  END
END DFFR_X1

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
        RECT 0.09 1.57 0.965 1.78 ;
    END
  END C
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.295 2.71 5.915 2.92 ;
        RECT 5.915 0.73 6.075 4.35 ;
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
        RECT 4.935 3.195 5.095 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 4.935 0.22 5.095 1.395 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.165 0.44 3.955 0.6 ;
      RECT 0.165 0.6 0.325 1.35 ;
      RECT 0.165 2.49 0.325 4.44 ;
      RECT 0.165 4.44 3.955 4.6 ;
      RECT 1.145 0.83 1.305 2.37 ;
      RECT 1.145 2.37 1.305 4.065 ;
      RECT 1.305 2.37 5.425 2.53 ;
      RECT 2.975 0.785 3.265 1.385 ;
      RECT 2.975 2.83 3.265 4.11 ;
      RECT 3.955 0.44 4.115 1.35 ;
      RECT 3.955 2.83 4.115 4.6 ;
      RECT 5.425 1.57 5.585 2.53 ;
    LAYER Metal2 ;
      RECT 3.02 -0.145 3.22 1.035 ;
      RECT 3.02 3.86 3.22 5.185 ;
  END
END MAJ3_X1

END LIBRARY
