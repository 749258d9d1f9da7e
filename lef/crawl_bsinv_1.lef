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
        RECT 18.9 1.115 22.31 1.405 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 60.75 4.275 60.91 4.6 ;
        RECT 60.695 3.985 61.015 4.275 ;
        RECT 60.75 3.215 60.91 3.985 ;
        RECT 60.135 3.215 60.75 3.505 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 24.35 4.36 24.85 4.82 ;
        RECT 0 4.82 186.72 5.26 ;
        RECT 63.59 4.02 63.75 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 24.35 0.22 24.85 0.68 ;
        RECT 63.59 0.22 63.75 1.02 ;
        RECT 0 -0.22 186.72 0.22 ;
    END
  END VSS
  PIN VBH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 59.82 3.635 59.98 4.46 ;
        RECT 22.49 3.635 59.82 3.925 ;
        RECT 51.6 3.23 51.86 3.635 ;
        RECT 48.46 3.925 48.62 4.62 ;
    END
  END VBH
  PIN VBL
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 48.46 0.42 48.62 1.115 ;
        RECT 55.6 1.405 55.86 1.81 ;
        RECT 22.49 1.115 59.82 1.405 ;
        RECT 59.82 0.48 59.98 1.405 ;
    END
  END VBL
  OBS
    LAYER Metal1 ;
      RECT 0.3 0.405 0.62 0.695 ;
      RECT 10.68 0.405 11 0.695 ;
      RECT 13.47 0.405 13.79 0.695 ;
      RECT 58.76 0.405 59.08 0.695 ;
      RECT 61.23 0.405 61.55 0.695 ;
      RECT 60.695 0.465 61.015 0.755 ;
      RECT 3.49 0.775 3.81 1.065 ;
      RECT 12.57 1.055 12.73 1.38 ;
      RECT 12.49 0.765 12.81 1.055 ;
      RECT 12.57 0.44 12.73 0.765 ;
      RECT 17.19 1.055 17.35 1.38 ;
      RECT 17.11 0.765 17.43 1.055 ;
      RECT 17.19 0.44 17.35 0.765 ;
      RECT 61.72 1.115 62.04 1.405 ;
      RECT 12.03 2.44 12.98 2.6 ;
      RECT 13.3 2.44 14.25 2.6 ;
      RECT 12.98 2.375 13.3 2.665 ;
      RECT 7.49 3.975 7.81 4.265 ;
      RECT 14.99 3.835 15.15 4.5 ;
      RECT 14.91 3.545 15.23 3.835 ;
      RECT 14.99 2.52 15.82 2.68 ;
      RECT 14.99 2.68 15.15 3.545 ;
      RECT 15.82 0.44 15.98 2.68 ;
      RECT 15.87 3.835 16.03 4.5 ;
      RECT 15.79 3.545 16.11 3.835 ;
      RECT 15.87 2.88 16.03 3.545 ;
      RECT 16.75 3.835 16.91 4.5 ;
      RECT 16.67 3.545 16.99 3.835 ;
      RECT 16.75 2.88 16.91 3.545 ;
      RECT 17.63 3.835 17.79 4.5 ;
      RECT 17.55 3.545 17.87 3.835 ;
      RECT 17.63 2.88 17.79 3.545 ;
      RECT 18.51 3.835 18.72 4.5 ;
      RECT 18.43 3.545 18.75 3.835 ;
      RECT 18.51 0.44 18.72 3.545 ;
      RECT 19.39 3.835 19.55 4.5 ;
      RECT 19.31 3.545 19.63 3.835 ;
      RECT 19.39 2.88 19.55 3.545 ;
      RECT 20.27 3.835 20.43 4.5 ;
      RECT 20.19 3.545 20.51 3.835 ;
      RECT 20.27 2.88 20.43 3.545 ;
      RECT 21.15 3.835 21.31 4.5 ;
      RECT 21.07 3.545 21.39 3.835 ;
      RECT 21.15 2.88 21.31 3.545 ;
      RECT 22.03 3.835 22.19 4.5 ;
      RECT 21.95 3.545 22.27 3.835 ;
      RECT 22.03 2.88 22.19 3.545 ;
      RECT 62.24 0.42 62.45 4.51 ;
      RECT 59.28 2.23 62.24 2.39 ;
      RECT 61.28 4.235 61.6 4.525 ;
      RECT 11.59 4.345 11.8 4.6 ;
      RECT 11.535 4.055 11.855 4.345 ;
      RECT 11.59 0.44 11.8 4.055 ;
      RECT 12.57 4.275 12.73 4.6 ;
      RECT 12.49 3.985 12.81 4.275 ;
      RECT 12.57 3.66 12.73 3.985 ;
      RECT 14.69 2.02 14.885 2.18 ;
      RECT 13.01 1.6 14.48 1.76 ;
      RECT 14.48 0.695 14.69 4.62 ;
      RECT 14.45 0.405 14.77 0.695 ;
      RECT 0.3 4.345 0.62 4.635 ;
      RECT 10.68 4.345 11 4.635 ;
      RECT 13.47 4.345 13.79 4.635 ;
      RECT 58.785 4.345 59.105 4.635 ;
    LAYER Metal2 ;
      RECT 0.36 0.19 0.56 0.91 ;
      RECT 10.74 0.19 10.94 0.91 ;
      RECT 13.53 0.19 13.73 0.91 ;
      RECT 14.51 0.19 14.71 0.91 ;
      RECT 58.82 0.19 59.02 0.91 ;
      RECT 61.29 0.19 61.49 0.91 ;
      RECT 60.755 0.25 60.955 0.97 ;
      RECT 12.55 0.55 12.75 1.27 ;
      RECT 17.17 0.55 17.37 1.27 ;
      RECT 3.55 0.56 3.75 1.28 ;
      RECT 20.69 0.9 20.89 1.62 ;
      RECT 22.68 0.9 22.88 1.62 ;
      RECT 61.78 0.9 61.98 1.62 ;
      RECT 13.04 2.16 13.24 2.88 ;
      RECT 14.97 3.33 15.17 4.05 ;
      RECT 15.85 3.33 16.05 4.05 ;
      RECT 16.73 3.33 16.93 4.05 ;
      RECT 17.61 3.33 17.81 4.05 ;
      RECT 18.49 3.33 18.69 4.05 ;
      RECT 19.37 3.33 19.57 4.05 ;
      RECT 20.25 3.33 20.45 4.05 ;
      RECT 21.13 3.33 21.33 4.05 ;
      RECT 22.01 3.33 22.21 4.05 ;
      RECT 22.68 3.42 22.88 4.14 ;
      RECT 7.55 3.76 7.75 4.48 ;
      RECT 12.55 3.77 12.75 4.49 ;
      RECT 60.755 3.77 60.955 4.49 ;
      RECT 11.595 3.84 11.795 4.56 ;
      RECT 61.34 4.02 61.54 4.74 ;
      RECT 0.36 4.13 0.56 4.85 ;
      RECT 10.74 4.13 10.94 4.85 ;
      RECT 13.53 4.13 13.73 4.85 ;
      RECT 58.845 4.13 59.045 4.85 ;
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
