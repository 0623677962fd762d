proc required {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts "report error: $name is not set"
    exit 1
  }
  return $::env($name)
}

proc section {name} {
  puts "report section $name"
}

set corner [required PAVETT_CORNER]

# A Tcl error anywhere must end the session with a non-zero code, or openroad
# would carry on to the next command.
if {[catch {
  # DESIGN AT ONE CORNER
  foreach library [required PAVETT_LIBERTY] {
    read_liberty $library
  }
  read_db [required PAVETT_ODB]
  set ::clock_tree_built 1
  read_sdc [required PAVETT_SDC]
  read_spef [required PAVETT_SPEF]
  puts "report corner $corner"

  # TIMING
  section units
  report_units
  section constraints
  check_setup -verbose
  section slack
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3
  section electrical
  puts "max slew violations [sta::max_slew_violation_count]"
  puts "max capacitance violations [sta::max_capacitance_violation_count]"
  section area
  report_design_area

  # POWER
  if {[info exists ::env(PAVETT_VCD)]} {
    section power
    read_vcd -scope [required PAVETT_SCOPE] $::env(PAVETT_VCD)
    report_power
  }
} message]} {
  puts "report error: $message"
  exit 1
}
puts "report end $corner"
