# ------------------------------------------------------------------
# no_cell_hd.toml: an entry that names no cell of the kit
# ------------------------------------------------------------------

[nokit_cell]
three_state = "TE_B"
