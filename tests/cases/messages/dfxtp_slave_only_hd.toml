# ------------------------------------------------------------------
# dfxtp_slave_only_hd.toml: dfxtp_1 with its slave's storage nodes alone
# ------------------------------------------------------------------

[sky130_fd_sc_hd__dfxtp_1]
ff      = { clocked_on = "CLK", next_state = "D" }
storage = { "a_891_413#" = "Q", "a_1059_315#" = "!Q" }
