# written for tests/test_charz_cells.py: a corner on the kit's mos_tt_mismatch section, which is no process corner

[[corner]]
name = "tt_mismatch"
process = "tt_mismatch"
vdd = 3.3
temp = 25
