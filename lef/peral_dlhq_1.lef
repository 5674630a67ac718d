# peral_dlhq_1, written by peral.lef from build/gds/peral_dlhq_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_dlhq_1 0 0 ;
  SIZE 5.76 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.43 2.76 4.58 3.12 ;
        RECT 4.58 2.76 4.69 3.88 ;
        RECT 4.53 3.12 4.58 4.04 ;
        RECT 4.58 3.88 4.74 4.51 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.55 3.6 1.81 3.96 ;
        RECT 1.81 3.61 1.825 3.87 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.5 1.33 1.61 ;
        RECT 0.76 1.61 1.27 1.86 ;
        RECT 1.27 1.61 1.43 1.87 ;
        RECT 0.76 1.86 0.92 1.87 ;
    END
  END GATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.015 4.25 1.175 4.82 ;
        RECT 3.305 4.25 3.465 4.82 ;
        RECT 5.315 4.25 5.475 4.82 ;
        RECT 0 4.82 5.76 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 1.015 0.22 1.175 0.91 ;
        RECT 3.305 0.22 3.465 0.91 ;
        RECT 5.315 0.22 5.475 0.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.28 0.65 0.44 1.43 ;
      RECT 2.145 0.65 2.305 1.43 ;
      RECT 4.58 0.8 4.74 1.43 ;
      RECT 4.07 0.65 4.23 1.87 ;
      RECT 2.625 1.61 2.785 1.66 ;
      RECT 2.625 1.66 4.07 1.82 ;
      RECT 2.625 1.82 2.785 1.87 ;
      RECT 2.145 2.01 2.305 2.06 ;
      RECT 3.59 2.01 3.75 2.06 ;
      RECT 5.06 2.01 5.22 2.27 ;
      RECT 2.145 2.06 5.06 2.22 ;
      RECT 2.145 2.22 2.305 2.27 ;
      RECT 3.59 2.22 3.75 2.27 ;
      RECT 0.28 2.41 0.44 2.46 ;
      RECT 1.27 2.41 1.43 2.46 ;
      RECT 3.02 2.41 3.18 2.67 ;
      RECT 0.28 2.46 3.02 2.62 ;
      RECT 0.28 2.62 0.44 2.67 ;
      RECT 1.27 2.62 1.43 2.67 ;
      RECT 0.76 3.21 0.92 3.26 ;
      RECT 3.02 3.21 3.18 3.47 ;
      RECT 0.76 3.26 3.02 3.42 ;
      RECT 0.76 3.42 0.92 3.47 ;
      RECT 0.28 3.88 0.44 4.51 ;
      RECT 2.145 3.88 2.305 4.51 ;
      RECT 4.07 3.88 4.23 4.51 ;
  END
END peral_dlhq_1
END LIBRARY
