# ------------------------------------------------------------------
# outside_entry_hd.toml: a key written before any cell entry
# ------------------------------------------------------------------

three_state = "TE_B"

[sky130_fd_sc_hd__ebufn_2]
