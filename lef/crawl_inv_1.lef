# Written by layout/lef.py from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crawl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crawl_inv_1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE crawl_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.2800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.955 1.13 2.245 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.52 1.535 1.825 1.825 ;
        RECT 1.31 0.51 1.52 4.47 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.43 3.19 0.59 4.82 ;
        RECT 0 4.82 1.92 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 0.22 0.54 1.11 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END crawl_inv_1

END LIBRARY
