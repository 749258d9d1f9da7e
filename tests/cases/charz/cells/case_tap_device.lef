# written for tests/test_charz_cells.py: tap macro, reduced to its SIZE
VERSION 5.8 ;

MACRO case_tap_device
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN case_tap_device 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SITE crawl_hv ;
END case_tap_device

END LIBRARY
