# ------------------------------------------------------------------
# path.tcl: arrivals at out and at the capturing D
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

# An ideal clock reaches its pins with the slew of set_clock_transition,
# zero by default, so the clock is propagated to carry the port's slew.
set registered [info exists ::env(REGISTER_CLOCK)]
if {$registered} {
  set clock [get_ports [required REGISTER_CLOCK]]
  create_clock -name clock -period [number REGISTER_PERIOD] $clock
  set_propagated_clock [get_clocks clock]
  set_input_transition [number CHAIN_SLEW] $clock
  set_load             [number CHAIN_LOAD] [get_ports [required REGISTER_LOAD]]
}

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

# ------------------------------------------------------------------
# registered path, one per Q edge
# ------------------------------------------------------------------

if {$registered} {
  if {![get_property [get_clocks clock] is_propagated]} {
    error "clock is ideal, so its pins would see no slew"
  }
  set from    [get_pins [required REGISTER_FROM]]
  set through [get_pins [required REGISTER_THROUGH]]
  set to      [get_pins [required REGISTER_TO]]

  # Unconstrained paths are searched too, because a flip-flop written
  # with its pulse widths alone has no setup group to end the path at D.
  # The arrival is the same either way.
  foreach edge {rise fall} {
    set ends [find_timing_paths -from $from -${edge}_through $through -to $to -path_delay max \
                -unconstrained]
    if {[llength $ends] != 1} {
      error "[llength $ends] timed paths to [get_full_name $to] for a $edge at [get_full_name $through], not one"
    }
    set end     [lindex $ends 0]
    set arrival [expr {[$end data_arrival_time] / $time_unit}]
    puts [format "REGISTERED %s %s %.9g" $edge [edge_name [$end end_transition]] $arrival]
  }
}
