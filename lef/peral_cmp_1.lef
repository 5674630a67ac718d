# peral_cmp_1, written by peral.lef from build/gds/peral_cmp_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_cmp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_cmp_1 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 0.97 0.5 1.14 ;
        RECT 2.38 0.97 2.54 1.3 ;
        RECT 0.34 1.14 2.38 1.3 ;
        RECT 0.34 1.3 0.5 3.42 ;
        RECT 1.57 1.3 1.73 1.5 ;
        RECT 1.55 1.5 1.81 1.86 ;
        RECT 0.5 3.26 1.87 3.42 ;
        RECT 1.87 3.26 2.03 3.87 ;
    END
  END Y
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.71 2.3 0.87 2.36 ;
        RECT 1.07 2.34 1.33 2.7 ;
        RECT 0.71 2.36 1.07 2.52 ;
        RECT 0.71 2.52 0.87 2.56 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.165 2.3 2.325 2.56 ;
        RECT 2.03 2.34 2.165 2.7 ;
        RECT 2.165 2.56 2.29 2.7 ;
    END
  END DN
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.655 2.3 1.815 2.56 ;
        RECT 1.55 2.34 1.655 2.7 ;
        RECT 1.655 2.56 1.81 2.7 ;
    END
  END S
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.5 1.33 1.7 ;
        RECT 1.07 1.7 1.345 1.86 ;
        RECT 1.185 1.86 1.345 2.16 ;
    END
  END SN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 4.25 1.01 4.82 ;
        RECT 0 4.82 2.88 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 1.36 0.22 1.52 0.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.34 3.61 0.5 3.64 ;
      RECT 1.36 3.61 1.52 4.06 ;
      RECT 2.38 3.61 2.54 4.22 ;
      RECT 0.34 3.64 1.36 3.8 ;
      RECT 0.34 3.8 0.5 3.87 ;
      RECT 1.36 4.06 2.38 4.22 ;
  END
END peral_cmp_1
END LIBRARY
