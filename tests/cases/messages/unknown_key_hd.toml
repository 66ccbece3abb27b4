# ------------------------------------------------------------------
# unknown_key_hd.toml: an entry with a key that is read nowhere
# ------------------------------------------------------------------

[sky130_fd_sc_hd__ebufn_2]
three_state = "TE_B"
enable      = "TE_B"
