# ------------------------------------------------------------------
# storage_number_hd.toml: a storage node mapped to a number
# ------------------------------------------------------------------

[sky130_fd_sc_hd__dfxtp_1]
ff      = { clocked_on = "CLK", next_state = "D" }
storage = { "a_891_413#" = 1 }
