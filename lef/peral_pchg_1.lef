# peral_pchg_1, written by peral.lef from build/gds/peral_pchg_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_pchg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_pchg_1 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.36 0.65 0.52 2.04 ;
        RECT 1.38 2.02 1.54 2.28 ;
        RECT 0.36 2.04 1.38 2.2 ;
        RECT 0.36 2.2 0.52 4.36 ;
        RECT 0.11 2.34 0.36 2.7 ;
    END
  END Y
  PIN LINE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.73 2.38 0.89 2.64 ;
        RECT 0.89 2.48 2.01 2.64 ;
        RECT 1.85 2.64 2.01 4.51 ;
        RECT 1.55 3.18 1.85 3.54 ;
    END
  END LINE
  PIN PRE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 2.34 2.77 2.7 ;
        RECT 2.22 2.38 2.51 2.64 ;
    END
  END PRE_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.91 4.25 1.07 4.82 ;
        RECT 2.36 4.25 2.52 4.82 ;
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
        RECT 0.91 0.22 1.07 0.91 ;
    END
  END VSS
END peral_pchg_1
END LIBRARY
