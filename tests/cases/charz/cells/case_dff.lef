# written for tests/test_charz_sequential.py: flip-flop macro of 28 sites, reduced to its SIZE
VERSION 5.8 ;

MACRO case_dff
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_dff 0 0 ;
  SIZE 13.44 BY 5.04 ;
  SITE crawl_hv ;
END case_dff

END LIBRARY
