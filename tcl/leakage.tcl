# ------------------------------------------------------------------
# leakage.tcl: per-state leakage of one instance in OpenSTA
# ------------------------------------------------------------------

proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "environment variable $name is not set"
  }
  return $::env($name)
}

# report_power prints its table through the STA report, not through
# stdout, so the table is captured with the redirect to a string.
proc instance_leakage {instance} {
  sta::redirect_string_begin
  set code [catch {report_power -instances [get_cells $instance] -digits 6} message]
  set text [sta::redirect_string_end]
  if {$code} {
    error $message
  }

  foreach line [split $text "\n"] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 5 && [lindex $fields 4] eq $instance} {
      return [lindex $fields 2]
    }
  }
  error "report_power printed no row for $instance"
}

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

  puts "LEAKAGE $instance $label [instance_leakage $instance]"

  foreach pin $pins {
    unset_case_analysis [get_pins $instance/$pin]
  }
}
