# written for tests/test_charz_cells.py: two corners under one name

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "tt"
process = "ss"
vdd = 3.0
temp = 125
