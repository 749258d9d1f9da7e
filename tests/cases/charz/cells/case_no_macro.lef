# written for tests/test_charz_cells.py: macro case_other, read for case_no_macro
VERSION 5.8 ;

MACRO case_other
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_other 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SITE crawl_hv ;
END case_other

END LIBRARY
