# ------------------------------------------------------------------
# fa_power.tcl: report_power of one fa_1 with A toggling
# ------------------------------------------------------------------

source [file join [file dirname [info script]] power_row.tcl]

# A toggles every 10 ns with 100 ps ramps (60 ps from 20 % to 80 %)
set period 20.0
set slew   0.06
set load   0.005

# ------------------------------------------------------------------
# design
# ------------------------------------------------------------------

read_liberty [required FA_POWER_LIBERTY]
read_verilog [required FA_POWER_VERILOG]
link_design  fa_1_toggle

# ------------------------------------------------------------------
# activity and loads
# ------------------------------------------------------------------

# OpenSTA's power ignores set_case_analysis on these ports and gives them
# the default input activity, so B and CIN are held by their activity.
set_cmd_units -time ns -capacitance pF
create_clock -name toggle -period $period [get_ports A]
set_clock_transition $slew [get_clocks toggle]
set_input_transition $slew [get_ports A]
set_power_activity -input_ports B   -activity 0 -duty 0
set_power_activity -input_ports CIN -activity 0 -duty 1
set_load $load [get_ports {COUT SUM}]

# Both outputs must toggle with A and the side inputs must stand still,
# or the figure belongs to another activity.
set expected [expr {2.0 / ($period * 1e-9)}]
foreach {pin density duty} [list A $expected 0.5 B 0 0 CIN 0 1 COUT $expected 0.5 SUM $expected 0.5] {
  lassign [get_property [get_pins adder/$pin] activity] found found_duty
  if {abs($found - $density) > 1e-6 * $expected || abs($found_duty - $duty) > 1e-6} {
    error "adder/$pin has activity $found and duty $found_duty, not $density and $duty"
  }
}

# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

print_power adder
