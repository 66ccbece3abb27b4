# ------------------------------------------------------------------
# tables_left_out_pin_hd.toml: an edge of a pin the cell lacks
# ------------------------------------------------------------------

[sky130_fd_sc_hd__ebufn_2]
three_state     = "TE_B"
tables_left_out = { tt_025C_1v80 = { "three_state_enable OE Z rise" = "tool: a reason" } }
