# written for tests/test_charz_cells.py: inverter macro, reduced to its SIZE
VERSION 5.8 ;

MACRO case_stranger
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_stranger 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SITE crawl_hv ;
END case_stranger

END LIBRARY
