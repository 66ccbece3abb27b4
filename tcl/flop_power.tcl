# ------------------------------------------------------------------
# flop_power.tcl: report_power of one clocked sg13g2_dfrbp_1
# ------------------------------------------------------------------

source [file join [file dirname [info script]] power_row.tcl]

proc header_value {text name} {
  if {![regexp "\\m$name\\s*:\\s*(\[^;\\s\]+)\\s*;" $text -> value] || ![string is double -strict $value]} {
    error "the library header gives no number for $name"
  }
  return $value
}

# CLK at 100 MHz with 50 ps ramps from 0 % to 100 %
set period 10.0
set ramp   0.05
set load   0.005

set liberty [required FLOP_POWER_LIBERTY]
set case    [required FLOP_POWER_CASE]

# pin: transitions a clock period and duty
switch -- $case {
  held {
    set activities {D 0 1 RESET_B 0 1 Q 0 1 Q_N 0 0}
  }
  toggling {
    set activities {D 1 0.5 RESET_B 0 1 Q 1 0.5 Q_N 1 0.5}
  }
  default {
    error "FLOP_POWER_CASE is '$case', not held or toggling"
  }
}

# ------------------------------------------------------------------
# design
# ------------------------------------------------------------------

read_liberty $liberty
read_verilog [required FLOP_POWER_VERILOG]
link_design  dfrbp_clocked

# ------------------------------------------------------------------
# slews from the library thresholds
# ------------------------------------------------------------------

set file [open $liberty]
set text [read $file]
close $file
set text [string range $text 0 [string first "cell (" $text]]
set derate [header_value $text slew_derate_from_library]
foreach edge {rise fall} {
  set lower [header_value $text slew_lower_threshold_pct_$edge]
  set upper [header_value $text slew_upper_threshold_pct_$edge]
  set slew($edge) [expr {$ramp * ($upper - $lower) / 100.0 / $derate}]
}

# ------------------------------------------------------------------
# clock, activity and loads
# ------------------------------------------------------------------

set_cmd_units -time ns -capacitance pF
create_clock -name clk -period $period [get_ports CLK]
foreach edge {rise fall} {
  set_clock_transition -$edge $slew($edge) [get_clocks clk]
  set_input_transition -$edge $slew($edge) [get_ports {D RESET_B}]
}
set_load $load [get_ports {Q Q_N}]

foreach {pin activity duty} $activities {
  if {$pin eq "D" || $pin eq "RESET_B"} {
    set_power_activity -input_ports $pin -activity $activity -duty $duty
  } else {
    set_power_activity -pins [get_pins u/$pin] -activity $activity -duty $duty
  }
}

# -activity counts transitions a clock period, and the property gives them
# a second, so a wrong unit or an ignored setting stops the script here.
set hertz [expr {1.0 / ($period * 1e-9)}]
foreach {pin activity duty} [concat CLK 2 0.5 $activities] {
  set density [expr {$activity * $hertz}]
  lassign [get_property [get_pins u/$pin] activity] found found_duty
  if {abs($found - $density) > 1e-6 * $hertz || abs($found_duty - $duty) > 1e-6} {
    error "u/$pin has activity $found and duty $found_duty, not $density and $duty"
  }
}

# ------------------------------------------------------------------
# report
# ------------------------------------------------------------------

print_power u
