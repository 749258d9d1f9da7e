# written for tests/test_charz_cells.py: inverter macro with its SIZE left out
VERSION 5.8 ;

MACRO case_no_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_no_size 0 0 ;
  SITE crawl_hv ;
END case_no_size

END LIBRARY
