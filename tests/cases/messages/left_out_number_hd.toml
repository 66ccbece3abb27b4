# ------------------------------------------------------------------
# left_out_number_hd.toml: a corner left out with no reason
# ------------------------------------------------------------------

[sky130_fd_sc_hd__ebufn_2]
three_state = "TE_B"
left_out    = { tt_025C_1v80 = 1 }
