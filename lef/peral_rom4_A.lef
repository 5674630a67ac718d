# peral_rom4_A, written by peral.lef from build/gds/peral_rom4_A.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_rom4_A
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_rom4_A 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN BL1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.31 0.65 0.37 1.02 ;
        RECT 0.37 0.65 0.47 0.91 ;
        RECT 0.11 0.66 0.31 1.02 ;
    END
  END BL1
  PIN BL3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.45 0.65 1.55 0.91 ;
        RECT 1.55 0.65 1.61 1.02 ;
        RECT 1.61 0.66 1.81 1.02 ;
    END
  END BL3
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.595 2.62 1.325 2.76 ;
        RECT 0.59 2.76 1.325 2.78 ;
        RECT 0.59 2.78 0.85 3.12 ;
        RECT 1.165 2.78 1.325 2.88 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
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
END peral_rom4_A
END LIBRARY
