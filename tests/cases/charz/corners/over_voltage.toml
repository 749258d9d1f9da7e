# written for tests/test_charz_cells.py: a corner above the 3.3 V rating

[[corner]]
name = "tt_high"
process = "tt"
vdd = 3.6
temp = 25
