# written for tests/test_charz_numerics.py: buffer macro, reduced to its SIZE
VERSION 5.8 ;

MACRO case_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_buf 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SITE crawl_hv ;
END case_buf

END LIBRARY
