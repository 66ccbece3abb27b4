# ------------------------------------------------------------------
# power_row.tcl: one instance's row of report_power
# ------------------------------------------------------------------

proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "environment variable $name is not set"
  }
  return $::env($name)
}

# report_power prints through the STA report, not through stdout, so
# its table is captured with the redirect to a string.
proc power_row {instance} {
  sta::redirect_string_begin
  set code [catch {report_power -instances [get_cells $instance] -digits 6} message]
  set text [sta::redirect_string_end]
  if {$code} {
    error $message
  }

  set parts {}
  foreach line [split $text "\n"] {
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 5 && [lindex $fields 4] eq $instance} {
      set parts [lrange $fields 0 3]
    }
  }
  if {[llength $parts] != 4} {
    error "report_power printed no row for $instance"
  }
  foreach value $parts {
    if {![string is double -strict $value]} {
      error "cannot read report_power's row '$parts'"
    }
  }
  return $parts
}

proc print_power {instance} {
  lassign [power_row $instance] internal switching leakage total
  puts [format "POWER internal %.6e switching %.6e leakage %.6e total %.6e" $internal $switching $leakage $total]
}
