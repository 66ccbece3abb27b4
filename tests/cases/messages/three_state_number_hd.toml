# ------------------------------------------------------------------
# three_state_number_hd.toml: a three_state that is no condition string
# ------------------------------------------------------------------

[sky130_fd_sc_hd__ebufn_2]
three_state = 1
