# peral_a222oi_1, written by peral.lef from build/gds/peral_a222oi_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_a222oi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_a222oi_1 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 0.87 0.455 1.14 ;
        RECT 2.335 0.87 2.495 0.88 ;
        RECT 2.845 0.87 3.005 1.13 ;
        RECT 2.335 0.88 2.845 1.04 ;
        RECT 3.005 0.97 3.515 1.13 ;
        RECT 2.335 1.04 2.495 1.3 ;
        RECT 3.355 1.13 3.515 4.09 ;
        RECT 0.295 1.14 2.335 1.3 ;
        RECT 2.11 1.3 2.27 1.5 ;
        RECT 2.03 1.5 2.29 1.86 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.34 0.85 2.7 ;
        RECT 0.55 2.36 0.59 2.62 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 2.34 1.33 2.7 ;
        RECT 1.06 2.36 1.07 2.62 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.03 2.34 2.29 2.7 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.55 2.34 1.81 2.7 ;
    END
  END B2
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.51 2.34 2.77 2.41 ;
        RECT 2.985 2.36 3.145 2.62 ;
        RECT 2.51 2.41 2.985 2.57 ;
        RECT 2.51 2.57 2.77 2.7 ;
    END
  END C1
  PIN C2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.95 2.34 4.21 2.7 ;
        RECT 3.725 2.36 3.95 2.62 ;
    END
  END C2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 4.25 0.965 4.82 ;
        RECT 0 4.82 4.32 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 1.315 0.22 1.475 0.91 ;
        RECT 3.865 0.22 4.025 0.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.315 3.48 2.335 3.64 ;
      RECT 2.335 3.48 2.495 4.09 ;
      RECT 1.315 3.64 1.475 4.09 ;
      RECT 0.295 3.83 1.315 3.99 ;
      RECT 0.295 3.99 0.455 4.09 ;
      RECT 1.825 3.83 1.985 4.28 ;
      RECT 2.845 3.83 3.005 4.28 ;
      RECT 3.865 3.83 4.025 4.44 ;
      RECT 1.825 4.28 3.865 4.44 ;
  END
END peral_a222oi_1
END LIBRARY
