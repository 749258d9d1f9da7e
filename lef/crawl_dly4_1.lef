# Written by layout/lef.py from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crawl_dly4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crawl_dly4_1 0 0 ;
  SIZE 9.12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE crawl_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3520 ;
    PORT
      LAYER Metal1 ;
        RECT 0.82 1.535 1.345 1.825 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.255 1.955 8.36 2.245 ;
        RECT 8.36 0.51 8.57 4.47 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 4.34 1.495 4.82 ;
        RECT 0 4.82 9.12 5.26 ;
        RECT 7.455 4.18 7.615 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 0.22 1.52 0.7 ;
        RECT 7.43 0.22 7.59 0.7 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.3 1.97 4.44 2.23 ;
      RECT 4.14 0.44 4.3 4.44 ;
      RECT 4.65 0.44 4.81 4.44 ;
      RECT 4.81 2.44 8.13 2.6 ;
      RECT 0.59 2.44 1.91 2.6 ;
      RECT 0.38 0.44 0.59 4.6 ;
  END
END crawl_dly4_1

END LIBRARY
