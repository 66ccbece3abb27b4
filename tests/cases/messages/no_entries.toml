# ------------------------------------------------------------------
# no_entries.toml: descriptions without an entry, so ebufn_2 has no three_state
# ------------------------------------------------------------------
