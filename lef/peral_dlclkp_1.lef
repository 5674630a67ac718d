# peral_dlclkp_1, written by peral.lef from build/gds/peral_dlclkp_1.gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO peral_dlclkp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN peral_dlclkp_1 0 0 ;
  SIZE 8.64 BY 5.04 ;
  SYMMETRY X Y ;
  SITE PeralSite ;
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.35 3.6 6.61 3.96 ;
        RECT 6.61 3.71 6.75 3.96 ;
        RECT 6.59 3.96 6.75 4.41 ;
    END
  END GCLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.76 3.71 1.92 4.02 ;
        RECT 1.55 4.02 1.92 4.18 ;
        RECT 1.55 4.18 1.81 4.38 ;
    END
  END GATE
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 2.34 0.85 2.51 ;
        RECT 0.59 2.51 1.015 2.56 ;
        RECT 1.365 2.51 1.525 2.56 ;
        RECT 3.115 2.51 3.275 2.56 ;
        RECT 3.695 2.51 3.855 2.56 ;
        RECT 5.05 2.51 5.21 2.56 ;
        RECT 5.56 2.51 5.72 2.7 ;
        RECT 0.59 2.56 5.56 2.7 ;
        RECT 0.855 2.7 5.56 2.72 ;
        RECT 5.56 2.7 5.72 2.77 ;
        RECT 0.855 2.72 1.015 2.77 ;
        RECT 1.365 2.72 1.525 2.77 ;
        RECT 3.115 2.72 3.275 2.77 ;
        RECT 3.695 2.72 3.855 2.77 ;
        RECT 5.05 2.72 5.21 2.77 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.11 4.25 1.27 4.82 ;
        RECT 3.4 4.25 3.56 4.82 ;
        RECT 5.305 4.25 5.465 4.82 ;
        RECT 7.365 4.25 7.525 4.82 ;
        RECT 0 4.82 8.64 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 1.11 0.22 1.27 0.91 ;
        RECT 3.4 0.22 3.56 0.91 ;
        RECT 5.815 0.22 5.975 0.91 ;
        RECT 7.365 0.22 7.525 0.91 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.24 0.65 2.4 1.53 ;
      RECT 4.57 0.8 4.73 1.53 ;
      RECT 6.59 0.9 6.75 1.53 ;
      RECT 0.375 0.65 0.535 1.76 ;
      RECT 1.365 1.71 1.525 1.97 ;
      RECT 0.375 1.76 1.365 1.92 ;
      RECT 0.375 1.92 0.535 1.97 ;
      RECT 8.1 0.65 8.26 1.97 ;
      RECT 2.72 1.71 2.88 1.76 ;
      RECT 4.09 1.71 4.25 1.76 ;
      RECT 5.05 1.71 5.21 1.76 ;
      RECT 2.72 1.76 8.1 1.92 ;
      RECT 2.72 1.92 2.88 1.97 ;
      RECT 4.09 1.92 4.25 1.97 ;
      RECT 5.05 1.92 5.21 1.97 ;
      RECT 2.24 2.11 2.4 2.16 ;
      RECT 7.62 2.11 7.78 2.37 ;
      RECT 2.24 2.16 7.62 2.32 ;
      RECT 2.24 2.32 2.4 2.37 ;
      RECT 4.57 2.91 4.73 2.96 ;
      RECT 6.11 2.91 6.27 2.96 ;
      RECT 7.07 2.91 7.23 3.17 ;
      RECT 4.57 2.96 7.07 3.12 ;
      RECT 4.57 3.12 4.73 3.17 ;
      RECT 6.11 3.12 6.27 3.17 ;
      RECT 0.375 3.31 0.535 3.36 ;
      RECT 3.115 3.31 3.275 3.57 ;
      RECT 0.375 3.36 3.115 3.52 ;
      RECT 0.375 3.52 0.535 4.51 ;
      RECT 2.24 3.71 2.4 4.51 ;
      RECT 4.57 3.71 4.73 4.51 ;
      RECT 8.1 3.71 8.26 4.51 ;
  END
END peral_dlclkp_1
END LIBRARY
