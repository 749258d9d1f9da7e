# written for tests/test_charz_cells.py: a corner without its vdd

[[corner]]
name = "tt"
process = "tt"
temp = 25
