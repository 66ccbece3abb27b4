# ------------------------------------------------------------------
# unknown_ff_key_hd.toml: an ff group with a misspelt clear
# ------------------------------------------------------------------

[sky130_fd_sc_hd__dfxtp_1]
ff      = { clocked_on = "CLK", next_state = "D", clr = "D" }
storage = { "a_891_413#" = "Q", "a_1059_315#" = "!Q" }
