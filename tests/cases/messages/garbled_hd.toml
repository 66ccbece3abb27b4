# ------------------------------------------------------------------
# garbled_hd.toml: an entry that TOML cannot read
# ------------------------------------------------------------------

[sky130_fd_sc_hd__ebufn_2
three_state = "TE_B"
