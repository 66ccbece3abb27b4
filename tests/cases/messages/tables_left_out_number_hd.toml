# ------------------------------------------------------------------
# tables_left_out_number_hd.toml: an edge left out with no reason
# ------------------------------------------------------------------

[sky130_fd_sc_hd__ebufn_2]
three_state     = "TE_B"
tables_left_out = { tt_025C_1v80 = { "three_state_enable TE_B Z rise" = 1 } }
