# ------------------------------------------------------------------
# path.tcl: arrival at out of the timed chain
# ------------------------------------------------------------------

proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "environment variable $name is not set"
  }
  return $::env($name)
}

proc number {name} {
  set value [required $name]
  if {![string is double -strict $value] || $value < 0} {
    error "$name is '$value', not a number of at least zero"
  }
  return $value
}

proc edge_name {transition} {
  switch -- $transition {
    "^"     { return rise }
    "v"     { return fall }
    default { error "unknown end transition '$transition'" }
  }
}

# ------------------------------------------------------------------
# design
# ------------------------------------------------------------------

read_liberty [required CHAIN_LIBERTY]
read_verilog [required CHAIN_VERILOG]
link_design  [required CHAIN_TOP]

set held [required CHAIN_HELD]
if {[llength $held] % 2} {
  error "cannot read CHAIN_HELD '$held'"
}

# ------------------------------------------------------------------
# constraints
# ------------------------------------------------------------------

# Commands take the units of the first library read, so the slew and
# load arrive in its time and capacitance units.
foreach {port level} $held {
  set_case_analysis $level [get_ports $port]
}
set_input_transition [number CHAIN_SLEW] [get_ports in]
set_load             [number CHAIN_LOAD] [get_ports out]

# ------------------------------------------------------------------
# no wire load
# ------------------------------------------------------------------

# A library default_wire_load or a set_wire_load_model would add wire
# capacitance to every net, so each net is read back before the
# paths are timed.
foreach net [get_nets *] {
  set wire [$net wire_capacitance [sta::cmd_scene] max]
  if {$wire != 0} {
    error "net [get_full_name $net] carries $wire F of wire capacitance"
  }
}

# ------------------------------------------------------------------
# one path per input edge
# ------------------------------------------------------------------

# Arrivals are taken from the path end in seconds and printed in the
# library time unit, at full precision rather than report digits.
set time_unit [sta::unit_scale time]
foreach edge {rise fall} {
  set ends [find_timing_paths -${edge}_from [get_ports in] -to [get_ports out] \
              -path_delay max -unconstrained]
  if {[llength $ends] != 1} {
    error "[llength $ends] timed paths from in to out for a $edge at in, not one"
  }
  set end     [lindex $ends 0]
  set arrival [expr {[$end data_arrival_time] / $time_unit}]
  puts [format "PATH %s %s %.9g" $edge [edge_name [$end end_transition]] $arrival]
}
