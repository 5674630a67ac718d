# peral_tiehl, written by peral.lef from build/gds/peral_tiehl.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_tiehl
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_tiehl 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.595 2.46 0.755 3.6 ;
        RECT 0.59 3.6 0.85 3.86 ;
        RECT 0.31 3.86 1.45 4.02 ;
        RECT 1.45 3.86 1.61 4.51 ;
        RECT 0.31 4.02 0.47 4.51 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 0.65 0.47 1.14 ;
        RECT 1.45 0.65 1.61 1.13 ;
        RECT 1.02 1.13 1.61 1.3 ;
        RECT 0.31 1.14 1.02 1.3 ;
        RECT 1.02 1.3 1.38 1.39 ;
        RECT 1.165 1.39 1.325 2.72 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 4.25 1.04 4.82 ;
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
END peral_tiehl
END LIBRARY
