# Worst slack at one corner, with only that corner's Liberty loaded
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# An unconstrained design reports a slack of 1e30, which must not pass as a figure.
foreach {name side} {setup_slack_ns -max hold_slack_ns -min} {
    set slack [worst_slack $side]
    if {abs($slack) > 1e3} { error "$name: no constrained path ($slack)" }
    puts "$name = [format %.3f $slack]"
}

# cells and area
set block [ord::get_db_block]
set logic 0
set physical 0
set logic_area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {^(CORE_SPACER|CORE_ANTENNACELL|CORE_WELLTAP|ENDCAP.*)$} [$master getType]]} {
        incr physical
    } else {
        incr logic
        set logic_area [expr {$logic_area + [$master getWidth] * [$master getHeight]}]
    }
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
set die_area [expr {double([$die dx]) * [$die dy] / $micron / $micron}]
set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
puts "cell_count = $logic"
puts "cell_count_all = [expr {$logic + $physical}]"
puts "area_um2 = [format %.1f $die_area]"
puts "core_area_um2 = [format %.1f $core_area]"
puts "utilisation_pct = [format %.1f [expr {100.0 * $logic_area / $micron / $micron / $core_area}]]"
