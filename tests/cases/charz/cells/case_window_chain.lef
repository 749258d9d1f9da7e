# written for tests/test_charz_window.py: macro of two inverters on the window, reduced to its SIZE
VERSION 5.8 ;

MACRO case_window_chain
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_window_chain 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SITE crawl_hv ;
END case_window_chain

END LIBRARY
