# Written for tests/test_block_stream.py: two cells and one pin
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN probe_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 5040 ) ;
COMPONENTS 2 ;
    - tap crawl_tap_1 + PLACED ( 0 0 ) N ;
    - inverter crawl_inv_1 + PLACED ( 960 0 ) N ;
END COMPONENTS
PINS 1 ;
    - in + NET in + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 3600 0 ) N ;
END PINS
NETS 1 ;
    - in ( PIN in ) ( inverter A ) + USE SIGNAL ;
END NETS
END DESIGN
