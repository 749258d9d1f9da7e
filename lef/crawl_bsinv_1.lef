# Written by layout/lef.py from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crawl_bsinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crawl_bsinv_1 0 0 ;
  SIZE 75.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE crawl_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.9300 ;
    PORT
      LAYER Metal1 ;
        RECT 12.08 2.375 12.46 2.665 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 60.575 3.215 60.68 3.505 ;
        RECT 60.68 0.48 60.89 4.6 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 75.84 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 75.84 0.22 ;
    END
  END VSS
  PIN VBH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 17.36 3.635 59.905 3.925 ;
    END
  END VBH
  PIN VBL
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 17.36 1.115 59.905 1.405 ;
    END
  END VBL
  OBS
    LAYER Metal1 ;
      RECT 0.3 0.405 0.62 0.695 ;
      RECT 10.68 0.405 11 0.695 ;
      RECT 14.45 0.405 14.77 0.695 ;
      RECT 15.43 0.405 15.75 0.695 ;
      RECT 61.58 0.405 61.9 0.695 ;
      RECT 62.96 0.405 63.28 0.695 ;
      RECT 64.45 0.405 64.77 0.695 ;
      RECT 74.83 0.405 75.15 0.695 ;
      RECT 3.49 0.775 3.81 1.065 ;
      RECT 67.64 0.775 67.96 1.065 ;
      RECT 12.57 0.93 12.73 1.085 ;
      RECT 12.49 0.64 12.81 0.93 ;
      RECT 12.57 0.485 12.73 0.64 ;
      RECT 63.96 2.375 64.28 2.665 ;
      RECT 11.02 2.795 11.34 3.085 ;
      RECT 15.92 2.795 16.24 3.085 ;
      RECT 7.49 3.975 7.81 4.265 ;
      RECT 71.64 3.975 71.96 4.265 ;
      RECT 63.55 0.42 63.76 4.51 ;
      RECT 61.12 2.02 63.55 2.18 ;
      RECT 13.55 2.245 13.71 4.52 ;
      RECT 13.47 1.955 13.79 2.245 ;
      RECT 13.55 0.485 13.71 1.955 ;
      RECT 61.555 4.235 61.875 4.525 ;
      RECT 62.96 4.235 63.28 4.525 ;
      RECT 11.59 2.665 11.8 4.6 ;
      RECT 11.535 2.375 11.855 2.665 ;
      RECT 11.59 0.44 11.8 2.375 ;
      RECT 12.57 4.275 12.73 4.6 ;
      RECT 12.49 3.985 12.81 4.275 ;
      RECT 12.57 3.66 12.73 3.985 ;
      RECT 16.44 0.42 16.65 4.62 ;
      RECT 14.97 2.02 16.44 2.18 ;
      RECT 0.3 4.345 0.62 4.635 ;
      RECT 10.68 4.345 11 4.635 ;
      RECT 14.45 4.345 14.77 4.635 ;
      RECT 15.43 4.345 15.75 4.635 ;
      RECT 64.425 4.345 64.745 4.635 ;
      RECT 74.83 4.345 75.15 4.635 ;
    LAYER Metal2 ;
      RECT 0.36 0.19 0.56 0.91 ;
      RECT 10.74 0.19 10.94 0.91 ;
      RECT 14.51 0.19 14.71 0.91 ;
      RECT 15.49 0.19 15.69 0.91 ;
      RECT 61.64 0.19 61.84 0.91 ;
      RECT 63.02 0.19 63.22 0.91 ;
      RECT 64.51 0.19 64.71 0.91 ;
      RECT 74.89 0.19 75.09 0.91 ;
      RECT 12.55 0.425 12.75 1.145 ;
      RECT 3.55 0.56 3.75 1.28 ;
      RECT 67.7 0.56 67.9 1.28 ;
      RECT 17.42 0.9 17.62 1.62 ;
      RECT 13.53 1.74 13.73 2.46 ;
      RECT 11.595 2.16 11.795 2.88 ;
      RECT 64.02 2.16 64.22 2.88 ;
      RECT 11.08 2.58 11.28 3.3 ;
      RECT 15.98 2.58 16.18 3.3 ;
      RECT 17.42 3.42 17.62 4.14 ;
      RECT 7.55 3.76 7.75 4.48 ;
      RECT 71.7 3.76 71.9 4.48 ;
      RECT 12.55 3.77 12.75 4.49 ;
      RECT 61.615 4.02 61.815 4.74 ;
      RECT 63.02 4.02 63.22 4.74 ;
      RECT 0.36 4.13 0.56 4.85 ;
      RECT 10.74 4.13 10.94 4.85 ;
      RECT 14.51 4.13 14.71 4.85 ;
      RECT 15.49 4.13 15.69 4.85 ;
      RECT 64.485 4.13 64.685 4.85 ;
      RECT 74.89 4.13 75.09 4.85 ;
    LAYER Via2 ;
      RECT 0 0 75.84 5.04 ;
    LAYER Metal3 ;
      RECT 0 0 75.84 5.04 ;
    LAYER Via3 ;
      RECT 0 0 75.84 5.04 ;
    LAYER Metal4 ;
      RECT 0 0 75.84 5.04 ;
    LAYER Via4 ;
      RECT 0 0 75.84 5.04 ;
    LAYER Metal5 ;
      RECT 0 0 75.84 5.04 ;
    LAYER TopVia1 ;
      RECT 0 0 75.84 5.04 ;
    LAYER TopMetal1 ;
      RECT 0 0 75.84 5.04 ;
  END
END crawl_bsinv_1

END LIBRARY
