# ------------------------------------------------------------------
# tables_left_out_edge_hd.toml: an edge named by a table's name
# ------------------------------------------------------------------

[sky130_fd_sc_hd__ebufn_2]
three_state     = "TE_B"
tables_left_out = { tt_025C_1v80 = { "three_state_enable TE_B Z cell_rise" = "tool: a reason" } }
