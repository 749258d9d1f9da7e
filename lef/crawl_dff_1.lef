# Written by layout/lef.py from the cells' GDS
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO crawl_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN crawl_dff_1 0 0 ;
  SIZE 13.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE crawl_hv ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4320 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.115 2.06 1.405 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.4320 ;
    PORT
      LAYER Metal1 ;
        RECT 11.13 1.115 11.445 1.405 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.535 0.38 1.825 ;
        RECT 0.38 0.53 0.59 4.53 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 4.26 1.52 4.82 ;
        RECT 3.83 4.26 3.99 4.82 ;
        RECT 7.75 4.26 7.91 4.82 ;
        RECT 0 4.82 13.44 5.26 ;
        RECT 11.67 4.26 11.83 4.82 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.36 0.22 1.52 0.7 ;
        RECT 3.83 0.22 3.99 0.7 ;
        RECT 7.75 0.22 7.91 0.7 ;
        RECT 11.67 0.22 11.83 0.7 ;
        RECT 0 -0.22 13.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.715 0.44 5.065 0.7 ;
      RECT 8.635 0.44 8.985 0.7 ;
      RECT 10.595 0.44 10.945 0.7 ;
      RECT 2.85 0.44 3.01 1.04 ;
      RECT 3.01 0.88 4.53 1.04 ;
      RECT 7.21 0.88 9.71 1.04 ;
      RECT 9.71 0.44 9.87 1.04 ;
      RECT 3.29 1.22 5.79 1.38 ;
      RECT 5.79 0.44 5.95 1.38 ;
      RECT 6.77 0.44 6.93 1.38 ;
      RECT 6.93 1.22 8.45 1.38 ;
      RECT 2.34 0.44 2.5 1.76 ;
      RECT 2.5 1.6 12.37 1.76 ;
      RECT 0.82 2.02 4.53 2.18 ;
      RECT 2.45 2.86 12.37 3.02 ;
      RECT 2.29 2.86 2.45 4.52 ;
      RECT 3.06 3.7 4.53 3.86 ;
      RECT 2.9 3.7 3.06 4.52 ;
      RECT 4.715 4.26 5.065 4.52 ;
      RECT 5.79 3.28 5.95 4.52 ;
      RECT 3.29 3.28 5.79 3.44 ;
      RECT 6.93 3.28 8.45 3.44 ;
      RECT 6.77 3.28 6.93 4.52 ;
      RECT 8.635 4.26 8.985 4.52 ;
      RECT 9.71 3.7 9.87 4.52 ;
      RECT 7.21 3.7 9.71 3.86 ;
      RECT 10.595 4.26 10.945 4.52 ;
      RECT 5.25 2.44 12.6 2.6 ;
      RECT 12.6 0.44 12.81 4.52 ;
      RECT 6.23 2.02 12.6 2.18 ;
  END
END crawl_dff_1

END LIBRARY
