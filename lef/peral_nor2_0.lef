# peral_nor2_0, written by peral.lef from build/gds/peral_nor2_0.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_nor2_0
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_nor2_0 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 0.65 0.47 1.14 ;
        RECT 1.45 0.65 1.61 4.51 ;
        RECT 0.31 1.14 1.45 1.3 ;
        RECT 1.07 1.5 1.45 1.86 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.34 0.85 2.7 ;
        RECT 0.595 2.7 0.755 2.72 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 2.34 0.21 2.7 ;
        RECT 0.21 2.34 0.37 2.9 ;
        RECT 1.085 2.46 1.245 3.06 ;
        RECT 0.21 2.9 1.085 3.06 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 4.25 0.47 4.82 ;
        RECT 0 4.82 1.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.88 0.22 1.04 0.91 ;
    END
  END VSS
END peral_nor2_0
END LIBRARY
