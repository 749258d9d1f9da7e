# written for tests/test_charz_cells.py and tests/test_charz_numerics.py: cell descriptions in the form of charz/cells.toml

[case_inv]
outputs = { Y = "!A" }

[case_tap]
physical = "tap"

[case_absent]
outputs = { Y = "!A" }

[case_no_subckt]
outputs = { Y = "!A" }

[case_no_macro]
outputs = { Y = "!A" }

[case_no_size]
outputs = { Y = "!A" }

[case_stranger]
outputs = { Y = "!B" }

[case_garbled_function]
outputs = { Y = "A &" }

[case_tap_device]
physical = "tap"

[case_unknown_key]
outputs = { Y = "!A" }
drive = 1

[case_tie]
outputs = { HI = "1", LO = "0" }

[case_tie_no_pmos]
outputs = { HI = "1", LO = "0" }

[case_tie_garbled]
outputs = { HI = "1", LO = "O" }

[case_buf]
outputs = { X = "A" }

[case_dff]
outputs = { Q = "IQ" }
ff = { clocked_on = "CLK", next_state = "D" }

[case_window]
outputs = { Y = "!A" }
window = { low = 0.345, high = 0.655, tolerance = 0.01 }
nodes = { boost = "1" }

[case_window_no_window]
outputs = { Y = "!A" }

[case_window_chain]
outputs = { Y = "A" }
window = { low = 0.345, high = 0.655, tolerance = 0.01 }
nodes = { mid = "!A" }
