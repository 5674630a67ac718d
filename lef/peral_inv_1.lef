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
        RECT 0.385 0.91 0.545 3.61 ;
        RECT 0.545 2.76 0.85 3.12 ;
        RECT 0.385 3.61 0.895 3.77 ;
        RECT 0.895 3.61 1.055 3.87 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 2.24 0.915 2.5 ;
        RECT 0.915 2.34 1.07 2.5 ;
        RECT 1.07 2.34 1.33 2.7 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.385 4.25 0.545 4.82 ;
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
        RECT 0.895 0.22 1.055 0.91 ;
    END
  END VSS
END peral_inv_1
END LIBRARY
