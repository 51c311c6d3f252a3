# Routing checks of the routed needa_ctrl
# openroad -exit flow/routing.tcl, with ODB in the environment.

read_db $::env(ODB)

# Count antenna violations
set antenna [check_antennas]

# Count signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "routing: [$net getName] has no wire"
        incr unrouted
    }
}

puts "antenna_violations = $antenna"
puts "unrouted_nets = $unrouted"
