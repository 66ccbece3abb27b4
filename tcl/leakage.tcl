# ------------------------------------------------------------------
# leakage.tcl: per-state leakage of one instance in OpenSTA
# ------------------------------------------------------------------

source [file join [file dirname [info script]] power_row.tcl]

# ------------------------------------------------------------------
# design
# ------------------------------------------------------------------

read_liberty [required LEAKAGE_LIBERTY]
read_verilog [required LEAKAGE_VERILOG]
link_design  [required LEAKAGE_TOP]

set stream [open [required LEAKAGE_CASES] r]
set cases  [split [read $stream] "\n"]
close $stream

# ------------------------------------------------------------------
# one case per state
# ------------------------------------------------------------------

# Each case must set its own constants before the power is read.
# unset_case_analysis does not invalidate the power activities in
# OpenSTA 3.1.0 (set_case_analysis does), so a report taken after an
# unset alone returns the previous state's figure.
foreach line $cases {
  set fields [regexp -all -inline {\S+} $line]
  if {[llength $fields] == 0} {
    continue
  }
  set levels [lrange $fields 2 end]
  if {[llength $fields] < 4 || [llength $levels] % 2} {
    error "cannot read case '$line'"
  }
  lassign $fields instance label

  set pins {}
  foreach {pin level} $levels {
    set_case_analysis $level [get_pins $instance/$pin]
    lappend pins $pin
  }

  puts "LEAKAGE $instance $label [lindex [power_row $instance] 2]"

  foreach pin $pins {
    unset_case_analysis [get_pins $instance/$pin]
  }
}
