# written for tests/test_charz_cells.py: a limits file with its corners left out

[library]
cells = ["crawl_inv_1"]
