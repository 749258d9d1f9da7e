# written for tests/test_charz_cells.py: a corner whose table header is left open

[[corner
name = "tt"
process = "tt"
vdd = 3.3
temp = 25
