# Written by layout/lef.py from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crawl_bsinv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crawl_bsinv_1 0 0 ;
  SIZE 186.72 BY 5.04 ;
  SYMMETRY X Y ;
  SITE crawl_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.9300 ;
    PORT
      LAYER Metal1 ;
        RECT 13.9 1.115 17.31 1.405 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 60.55 4.275 60.71 4.6 ;
        RECT 60.495 3.985 60.815 4.275 ;
        RECT 60.55 3.215 60.71 3.985 ;
        RECT 60.095 3.215 60.55 3.505 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 186.72 5.26 ;
        RECT 63.39 4.02 63.55 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 63.39 0.22 63.55 1.02 ;
        RECT 0 -0.22 186.72 0.22 ;
    END
  END VSS
  PIN VBH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 59.62 3.635 59.78 4.46 ;
        RECT 17.49 3.635 59.62 3.925 ;
        RECT 51.4 3.23 51.66 3.635 ;
        RECT 48.26 3.925 48.42 4.62 ;
    END
  END VBH
  PIN VBL
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 48.26 0.42 48.42 1.115 ;
        RECT 55.4 1.405 55.66 1.81 ;
        RECT 17.49 1.115 59.62 1.405 ;
        RECT 59.62 0.48 59.78 1.405 ;
    END
  END VBL
  OBS
    LAYER Metal1 ;
      RECT 0.3 0.405 0.62 0.695 ;
      RECT 5.68 0.405 6 0.695 ;
      RECT 8.47 0.405 8.79 0.695 ;
      RECT 58.56 0.405 58.88 0.695 ;
      RECT 61.03 0.405 61.35 0.695 ;
      RECT 60.495 0.465 60.815 0.755 ;
      RECT 0.99 0.775 1.31 1.065 ;
      RECT 7.57 1.055 7.73 1.38 ;
      RECT 7.49 0.765 7.81 1.055 ;
      RECT 7.57 0.44 7.73 0.765 ;
      RECT 12.19 1.055 12.35 1.38 ;
      RECT 12.11 0.765 12.43 1.055 ;
      RECT 12.19 0.44 12.35 0.765 ;
      RECT 61.52 1.115 61.84 1.405 ;
      RECT 7.03 2.44 7.98 2.6 ;
      RECT 8.3 2.44 9.25 2.6 ;
      RECT 7.98 2.375 8.3 2.665 ;
      RECT 4.99 3.975 5.31 4.265 ;
      RECT 9.99 3.835 10.15 4.5 ;
      RECT 9.91 3.545 10.23 3.835 ;
      RECT 9.99 2.52 10.82 2.68 ;
      RECT 9.99 2.68 10.15 3.545 ;
      RECT 10.82 0.44 10.98 2.68 ;
      RECT 10.87 3.835 11.03 4.5 ;
      RECT 10.79 3.545 11.11 3.835 ;
      RECT 10.87 2.88 11.03 3.545 ;
      RECT 11.75 3.835 11.91 4.5 ;
      RECT 11.67 3.545 11.99 3.835 ;
      RECT 11.75 2.88 11.91 3.545 ;
      RECT 12.63 3.835 12.79 4.5 ;
      RECT 12.55 3.545 12.87 3.835 ;
      RECT 12.63 2.88 12.79 3.545 ;
      RECT 13.51 3.835 13.72 4.5 ;
      RECT 13.43 3.545 13.75 3.835 ;
      RECT 13.51 0.44 13.72 3.545 ;
      RECT 14.39 3.835 14.55 4.5 ;
      RECT 14.31 3.545 14.63 3.835 ;
      RECT 14.39 2.88 14.55 3.545 ;
      RECT 15.27 3.835 15.43 4.5 ;
      RECT 15.19 3.545 15.51 3.835 ;
      RECT 15.27 2.88 15.43 3.545 ;
      RECT 16.15 3.835 16.31 4.5 ;
      RECT 16.07 3.545 16.39 3.835 ;
      RECT 16.15 2.88 16.31 3.545 ;
      RECT 17.03 3.835 17.19 4.5 ;
      RECT 16.95 3.545 17.27 3.835 ;
      RECT 17.03 2.88 17.19 3.545 ;
      RECT 62.04 0.42 62.25 4.51 ;
      RECT 59.08 2.23 62.04 2.39 ;
      RECT 61.08 4.235 61.4 4.525 ;
      RECT 6.59 4.345 6.8 4.6 ;
      RECT 6.535 4.055 6.855 4.345 ;
      RECT 6.59 0.44 6.8 4.055 ;
      RECT 7.57 4.275 7.73 4.6 ;
      RECT 7.49 3.985 7.81 4.275 ;
      RECT 7.57 3.66 7.73 3.985 ;
      RECT 9.69 2.02 9.885 2.18 ;
      RECT 8.01 1.6 9.48 1.76 ;
      RECT 9.48 0.695 9.69 4.62 ;
      RECT 9.45 0.405 9.77 0.695 ;
      RECT 0.3 4.345 0.62 4.635 ;
      RECT 5.68 4.345 6 4.635 ;
      RECT 8.47 4.345 8.79 4.635 ;
      RECT 58.585 4.345 58.905 4.635 ;
    LAYER Metal2 ;
      RECT 0.36 0.19 0.56 0.91 ;
      RECT 5.74 0.19 5.94 0.91 ;
      RECT 8.53 0.19 8.73 0.91 ;
      RECT 9.51 0.19 9.71 0.91 ;
      RECT 58.62 0.19 58.82 0.91 ;
      RECT 61.09 0.19 61.29 0.91 ;
      RECT 60.555 0.25 60.755 0.97 ;
      RECT 7.55 0.55 7.75 1.27 ;
      RECT 12.17 0.55 12.37 1.27 ;
      RECT 1.05 0.56 1.25 1.28 ;
      RECT 15.69 0.9 15.89 1.62 ;
      RECT 17.68 0.9 17.88 1.62 ;
      RECT 61.58 0.9 61.78 1.62 ;
      RECT 8.04 2.16 8.24 2.88 ;
      RECT 9.97 3.33 10.17 4.05 ;
      RECT 10.85 3.33 11.05 4.05 ;
      RECT 11.73 3.33 11.93 4.05 ;
      RECT 12.61 3.33 12.81 4.05 ;
      RECT 13.49 3.33 13.69 4.05 ;
      RECT 14.37 3.33 14.57 4.05 ;
      RECT 15.25 3.33 15.45 4.05 ;
      RECT 16.13 3.33 16.33 4.05 ;
      RECT 17.01 3.33 17.21 4.05 ;
      RECT 17.68 3.42 17.88 4.14 ;
      RECT 5.05 3.76 5.25 4.48 ;
      RECT 7.55 3.77 7.75 4.49 ;
      RECT 60.555 3.77 60.755 4.49 ;
      RECT 6.595 3.84 6.795 4.56 ;
      RECT 61.14 4.02 61.34 4.74 ;
      RECT 0.36 4.13 0.56 4.85 ;
      RECT 5.74 4.13 5.94 4.85 ;
      RECT 8.53 4.13 8.73 4.85 ;
      RECT 58.645 4.13 58.845 4.85 ;
    LAYER Via2 ;
      RECT 0 0 186.72 5.04 ;
    LAYER Metal3 ;
      RECT 0 0 186.72 5.04 ;
    LAYER Via3 ;
      RECT 0 0 186.72 5.04 ;
    LAYER Metal4 ;
      RECT 0 0 186.72 5.04 ;
    LAYER Via4 ;
      RECT 0 0 186.72 5.04 ;
    LAYER Metal5 ;
      RECT 0 0 186.72 5.04 ;
    LAYER TopVia1 ;
      RECT 0 0 186.72 5.04 ;
    LAYER TopMetal1 ;
      RECT 0 0 186.72 5.04 ;
  END
END crawl_bsinv_1

END LIBRARY
