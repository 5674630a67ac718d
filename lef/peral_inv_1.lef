# peral_inv_1, written by peral.lef from build/gds/peral_inv_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_inv_1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.895 0.78 1.055 4.36 ;
        RECT 1.055 2.34 1.33 2.7 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 1.92 0.37 2.28 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 3.76 0.545 4.82 ;
        RECT 0 4.82 1.44 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.385 0.22 0.545 1.04 ;
    END
  END VSS
END peral_inv_1
END LIBRARY
