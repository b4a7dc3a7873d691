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
  SIZE 23.04 BY 5.04 ;
  SYMMETRY X Y ;
  SITE guvora_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.395 1.775 8.985 1.985 ;
        RECT 8.985 1.75 9.195 2.01 ;
        RECT 9.195 1.775 9.785 1.985 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.415 1.75 11.625 1.775 ;
        RECT 11.415 1.775 12.395 1.985 ;
        RECT 11.415 1.985 11.625 2.935 ;
        RECT 12.395 1.75 12.605 2.935 ;
    END
  END CLK
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.585 1.775 21.175 1.985 ;
        RECT 21.175 1.75 21.385 2.525 ;
        RECT 21.385 1.775 21.975 1.985 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.03 1.06 22.67 1.27 ;
        RECT 22.67 0.865 22.83 3.625 ;
        RECT 22.83 1.06 22.95 1.27 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 23.04 5.26 ;
        RECT 1.19 2.29 1.35 4.82 ;
        RECT 3.15 2.29 3.31 4.82 ;
        RECT 5.11 2.29 5.27 4.82 ;
        RECT 5.58 2.29 5.74 4.82 ;
        RECT 7.54 2.29 7.7 4.82 ;
        RECT 9.5 2.29 9.66 4.82 ;
        RECT 11.93 2.29 12.09 4.82 ;
        RECT 13.89 2.29 14.05 4.82 ;
        RECT 14.36 2.29 14.52 4.82 ;
        RECT 16.32 2.29 16.48 4.82 ;
        RECT 18.28 2.29 18.44 4.82 ;
        RECT 19.73 2.29 19.89 4.82 ;
        RECT 21.69 2.29 21.85 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 23.04 0.22 ;
        RECT 3.15 0.22 3.31 1.36 ;
        RECT 7.54 0.22 7.7 1.36 ;
        RECT 11.93 0.22 12.09 1.36 ;
        RECT 16.32 0.22 16.48 1.36 ;
        RECT 21.69 0.22 21.85 1.465 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.185 0.76 0.395 2.935 ;
      RECT 0.675 0.595 0.885 2.01 ;
      RECT 1.655 1.005 1.865 2.01 ;
      RECT 2.145 2.29 2.355 2.935 ;
      RECT 2.635 1.75 2.845 2.525 ;
      RECT 3.615 1.75 3.825 2.935 ;
      RECT 4.105 0.595 4.315 2.89 ;
      RECT 4.595 1.75 4.805 2.935 ;
      RECT 5.085 0.595 5.295 1.36 ;
      RECT 5.555 0.76 5.765 1.36 ;
      RECT 6.045 1.75 6.255 2.935 ;
      RECT 6.535 1.005 6.745 2.89 ;
      RECT 7.025 1.75 7.235 3.345 ;
      RECT 8.005 1.75 8.215 2.525 ;
      RECT 8.495 2.29 8.705 2.935 ;
      RECT 9.965 1.75 10.175 3.345 ;
      RECT 10.455 0.76 10.665 2.935 ;
      RECT 10.925 0.76 11.135 3.345 ;
      RECT 12.885 1.005 13.095 2.89 ;
      RECT 13.375 0.595 13.585 2.01 ;
      RECT 13.865 0.76 14.075 1.36 ;
      RECT 14.335 0.595 14.545 1.36 ;
      RECT 14.825 1.75 15.035 2.935 ;
      RECT 15.315 0.595 15.525 2.89 ;
      RECT 15.805 1.005 16.015 2.01 ;
      RECT 16.785 1.005 16.995 2.01 ;
      RECT 17.275 1.415 17.485 2.89 ;
      RECT 17.765 1.75 17.975 2.935 ;
      RECT 18.255 0.76 18.465 1.705 ;
      RECT 18.725 0.76 18.935 2.935 ;
      RECT 19.215 1.415 19.425 2.01 ;
      RECT 20.195 0.595 20.405 2.01 ;
      RECT 20.685 2.29 20.895 2.935 ;
      RECT 22.155 1.75 22.365 2.935 ;
    LAYER Metal2 ;
      RECT 0.145 2.69 3.865 2.89 ;
      RECT 0.635 0.64 13.625 0.84 ;
      RECT 1.615 1.05 6.785 1.25 ;
      RECT 2.595 2.28 21.425 2.48 ;
      RECT 4.555 2.69 10.705 2.89 ;
      RECT 6.985 3.1 11.175 3.3 ;
      RECT 11.375 2.69 15.075 2.89 ;
      RECT 12.845 1.05 17.035 1.25 ;
      RECT 14.295 0.64 20.445 0.84 ;
      RECT 17.235 1.46 19.465 1.66 ;
      RECT 17.725 2.69 22.405 2.89 ;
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
