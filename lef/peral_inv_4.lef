# peral_inv_4, written by peral.lef from build/gds/peral_inv_4.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_inv_4 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 0.75 0.5 1.14 ;
        RECT 1.36 0.75 1.52 1.14 ;
        RECT 2.38 0.75 2.54 1.3 ;
        RECT 0.34 1.14 2.38 1.3 ;
        RECT 0.34 1.3 0.5 3.86 ;
        RECT 1.11 1.3 1.27 1.5 ;
        RECT 1.07 1.5 1.33 1.86 ;
        RECT 0.34 3.86 1.87 4.02 ;
        RECT 1.87 3.86 2.03 4.21 ;
        RECT 0.85 4.02 1.01 4.21 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 2.34 1.33 2.36 ;
        RECT 0.71 2.36 0.87 2.38 ;
        RECT 1.07 2.36 1.38 2.38 ;
        RECT 1.73 2.36 2.24 2.52 ;
        RECT 2.24 2.36 2.4 2.62 ;
        RECT 0.71 2.38 1.73 2.52 ;
        RECT 0.71 2.52 1.73 2.54 ;
        RECT 1.73 2.52 1.89 2.62 ;
        RECT 0.71 2.54 0.87 2.62 ;
        RECT 1.07 2.54 1.38 2.62 ;
        RECT 1.07 2.62 1.33 2.7 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 4.25 0.5 4.82 ;
        RECT 1.36 4.25 1.52 4.82 ;
        RECT 2.38 4.25 2.54 4.82 ;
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
        RECT 0.85 0.22 1.01 0.91 ;
        RECT 1.87 0.22 2.03 0.91 ;
    END
  END VSS
END peral_inv_4
END LIBRARY
