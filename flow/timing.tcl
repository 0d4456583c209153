foreach library $::env(TIMING_LIBS) {
  read_liberty $library
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An error inside the report stops the script, so that no section reads clean by mistake.
proc section {out title command} {
  puts $out "== $title"
  sta::redirect_string_begin
  set failed [catch {uplevel #0 $command} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    error "$title: $message"
  }
  puts -nonewline $out $text
}

# Drivers without parasitics that drive a load. Unused outputs of adders and unused bus
# bits have no wire and are left out.
proc loaded_unannotated {} {
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set text [sta::redirect_string_end]
  set count 0
  foreach line [split $text "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
      continue
    }
    if {[string first "/" $name] >= 0} {
      set net [get_nets -quiet -of_objects [get_pins $name]]
    } else {
      set net [get_nets -quiet $name]
    }
    if {[llength $net] == 0} {
      continue
    }
    if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
      incr count
    }
  }
  return $count
}

# REPORT
set out [open $::env(TIMING_REPORT) w]
puts $out "== corner $::env(TIMING_CORNER)"
section $out units report_units
section $out check_setup {check_setup -verbose}
section $out annotation report_parasitic_annotation
puts $out "loaded unannotated drivers [loaded_unannotated]"
section $out slack {report_worst_slack -max -digits 2; report_worst_slack -min -digits 2}
puts $out "== end"
close $out

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 1 > $::env(TIMING_PATHS)
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 1 >> $::env(TIMING_PATHS)
