# Written by layout/lef.py from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crawl_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crawl_buf_1 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE crawl_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9600 ;
    PORT
      LAYER Metal1 ;
        RECT 0.82 1.955 1.345 2.245 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.535 2.29 1.825 ;
        RECT 2.29 0.51 2.5 4.47 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.88 5.26 ;
        RECT 1.36 3.56 1.52 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 0.22 1.52 0.84 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.43 2.6 0.59 4.5 ;
      RECT 0.38 0.58 0.54 2.44 ;
      RECT 0.38 2.44 2.06 2.6 ;
  END
END crawl_buf_1

END LIBRARY
