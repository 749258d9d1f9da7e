# Written for tests/test_block_stream.py: a components section cut off mid-line
VERSION 5.8 ;
DESIGN probe_block ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 1 ;
    - inverter crawl_inv_1 + PLACED ( 960 0 
END DESIGN
