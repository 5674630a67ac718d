# peral_dlhq_1, written by peral.lef from build/gds/peral_dlhq_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_dlhq_1 0 0 ;
  SIZE 7.68 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.065 0.65 7.225 2.34 ;
        RECT 6.83 2.34 7.225 2.5 ;
        RECT 6.83 2.5 7.09 2.7 ;
    END
  END Q
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.03 1.08 2.29 1.44 ;
        RECT 2.09 1.44 2.25 1.72 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.985 1.46 1.07 1.72 ;
        RECT 1.07 1.46 1.145 1.86 ;
        RECT 1.145 1.5 1.33 1.86 ;
    END
  END GATE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.29 4.25 1.45 4.82 ;
        RECT 3.95 4.25 4.11 4.82 ;
        RECT 6.23 4.25 6.39 4.82 ;
        RECT 0 4.82 7.68 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 1.29 0.22 1.45 0.91 ;
        RECT 3.95 0.22 4.11 0.91 ;
        RECT 6.23 0.22 6.39 0.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.455 0.65 0.615 1.28 ;
      RECT 4.785 0.65 4.945 1.28 ;
      RECT 5.395 0.65 5.555 1.28 ;
      RECT 2.62 0.65 2.78 1.51 ;
      RECT 5.925 1.46 6.085 1.51 ;
      RECT 6.535 1.46 6.695 1.72 ;
      RECT 2.62 1.51 6.535 1.67 ;
      RECT 2.62 1.67 2.78 1.72 ;
      RECT 5.925 1.67 6.085 1.72 ;
      RECT 1.595 1.86 1.755 1.91 ;
      RECT 4.785 1.86 4.945 2.12 ;
      RECT 1.595 1.91 4.785 2.07 ;
      RECT 1.595 2.07 1.755 2.12 ;
      RECT 3.15 2.26 3.31 2.31 ;
      RECT 5.395 2.26 5.555 2.52 ;
      RECT 3.15 2.31 5.395 2.47 ;
      RECT 3.15 2.47 3.31 2.52 ;
      RECT 0.455 2.66 0.615 2.71 ;
      RECT 1.595 2.66 1.755 2.71 ;
      RECT 3.645 2.66 3.805 2.71 ;
      RECT 4.255 2.66 4.415 2.92 ;
      RECT 0.455 2.71 4.255 2.87 ;
      RECT 0.455 2.87 0.615 2.92 ;
      RECT 1.595 2.87 1.755 2.92 ;
      RECT 3.645 2.87 3.805 2.92 ;
      RECT 0.455 3.88 0.615 4.51 ;
      RECT 2.62 3.88 2.78 4.51 ;
      RECT 3.645 3.46 3.805 3.51 ;
      RECT 4.785 3.46 4.945 4.51 ;
      RECT 3.645 3.51 4.785 3.67 ;
      RECT 3.645 3.67 3.805 3.72 ;
      RECT 5.395 3.88 5.555 4.51 ;
      RECT 7.065 3.88 7.225 4.51 ;
  END
END peral_dlhq_1
END LIBRARY
