# Written by layout/lef.py from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crawl_tie_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crawl_tie_1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE crawl_hv ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.825 1.47 4.46 ;
        RECT 0.82 1.535 1.825 1.825 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.18 1.36 1.34 ;
        RECT 1.36 0.58 1.52 1.34 ;
        RECT 0.095 1.34 0.385 3.28 ;
        RECT 0.095 3.28 1.08 3.44 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
        RECT 0.43 4.2 0.59 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 0.22 0.54 0.84 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END crawl_tie_1

END LIBRARY
