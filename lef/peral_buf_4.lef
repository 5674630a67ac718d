# peral_buf_4, written by peral.lef from build/gds/peral_buf_4.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_buf_4 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.86 2.16 2.02 2.21 ;
        RECT 3.33 2.16 3.49 2.42 ;
        RECT 1.86 2.21 3.33 2.37 ;
        RECT 1.86 2.37 2.02 2.42 ;
        RECT 2.51 2.37 2.77 2.7 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 2.16 0.99 2.42 ;
        RECT 0.69 2.26 0.83 2.34 ;
        RECT 0.59 2.34 0.83 2.42 ;
        RECT 0.59 2.42 0.85 2.7 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.125 4.25 1.285 4.82 ;
        RECT 2.595 4.25 2.755 4.82 ;
        RECT 0 4.82 3.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 1.125 0.22 1.285 0.91 ;
        RECT 2.595 0.22 2.755 0.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.86 0.85 2.02 1.58 ;
      RECT 3.33 0.85 3.49 1.58 ;
      RECT 0.35 0.95 0.51 1.81 ;
      RECT 1.38 1.76 1.54 1.81 ;
      RECT 2.34 1.76 2.5 1.81 ;
      RECT 2.85 1.76 3.01 2.02 ;
      RECT 0.35 1.81 2.85 1.97 ;
      RECT 0.35 1.97 0.51 2.02 ;
      RECT 1.38 1.97 1.54 2.02 ;
      RECT 2.34 1.97 2.5 2.02 ;
      RECT 0.35 3.28 0.51 3.91 ;
      RECT 1.86 3.28 2.02 4.06 ;
      RECT 3.33 3.28 3.49 4.06 ;
  END
END peral_buf_4
END LIBRARY
