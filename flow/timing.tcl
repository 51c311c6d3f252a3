# Timing of the routed needa_ctrl at one corner
# openroad -exit flow/timing.tcl, with CORNER, LIB, ODB, SPEF and SDC in the environment.

# Report the captured text and return it
proc captured {command} {
    sta::redirect_string_begin
    uplevel 1 $command
    set text [sta::redirect_string_end]
    puts -nonewline $text
    return $text
}

# Load the design, one corner's Liberty, the constraints and the parasitics
read_db $::env(ODB)
read_liberty $::env(LIB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# Count drivers that the SPEF leaves out; a dummy load with nothing on its output is not one
set missing 0
set listing 0
foreach line [split [captured {report_parasitic_annotation -report_unannotated}] "\n"] {
    if {[regexp {^Found \d+ unannotated drivers} $line]} { set listing 1; continue }
    if {[regexp {^Found} $line]} { set listing 0; continue }
    set name [string trim $line]
    if {!$listing || $name eq ""} continue
    set pin [get_pins -quiet $name]
    if {$pin ne "" && [get_nets -quiet -of_objects $pin] in {"" NULL}} continue
    puts "timing: no parasitics on $name"
    incr missing
}

# Check the constraints: no clock missing, no endpoint unconstrained, no loop
set problems [captured {check_setup -verbose}]

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -group_path_count 3
report_checks -path_delay min -format full_clock_expanded -group_path_count 3
report_check_types -max_slew -max_capacitance -violators

# Print the figures of this corner
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
set constraint_lines [llength [regexp -all -inline {\S[^\n]*} $problems]]
puts [format "corner %s: setup_slack_ns = %.4f" $::env(CORNER) $setup]
puts [format "corner %s: hold_slack_ns = %.4f" $::env(CORNER) $hold]
puts [format "corner %s: electrical_violations = %d" $::env(CORNER) $electrical]
puts [format "corner %s: unannotated_drivers = %d" $::env(CORNER) $missing]
puts [format "corner %s: constraint_problems = %d" $::env(CORNER) $constraint_lines]
