# ------------------------------------------------------------------
# nokit_cells.toml: made-up kit of the compare tests
# ------------------------------------------------------------------
name        = "nokit_cells"
prefix      = "nokit_"
netlist     = "$PDK_ROOT/nokit_cells.spice"
lef         = "$PDK_ROOT/nokit_cells.lef"
models      = "$PDK_ROOT/nokit_models.lib"
corner_name = "{process}_{vdd_p}V_{temp_m}C"
vdd         = 1.0

# nominal corner
[nominal]
process = "typ"
temp    = 25

# process corner to model library section
[sections]
typ = "typ"

# supply pins
[[supply]]
pin     = "VDD"
pg_type = "primary_power"
level   = "vdd"

[[supply]]
pin     = "VSS"
pg_type = "primary_ground"
level   = "0"

# bench
[bench]
settle_ns = 20.0

# shipped Liberty, the one at 85 C never present
[[shipped]]
corner  = "typ_1p00V_25C"
process = "typ"
vdd     = 1.0
temp    = 25
lib     = "$PDK_ROOT/nokit_cells_typ_1p00V_25C.lib"

[[shipped]]
corner  = "typ_1p00V_85C"
process = "typ"
vdd     = 1.0
temp    = 85
lib     = "$PDK_ROOT/nokit_cells_typ_1p00V_85C.lib"
