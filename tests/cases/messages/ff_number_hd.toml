# ------------------------------------------------------------------
# ff_number_hd.toml: an ff group whose next state is a number
# ------------------------------------------------------------------

[sky130_fd_sc_hd__dfxtp_1]
ff      = { clocked_on = "CLK", next_state = 1 }
storage = { "a_891_413#" = "Q" }
