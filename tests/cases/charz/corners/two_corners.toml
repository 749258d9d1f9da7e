# written for tests/test_charz_cells.py: two corners in the form of signoff/crawl.limits.toml

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40
cap = "wcs"
