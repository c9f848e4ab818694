# ------------------------------------------------------------------------------------------------
# timing.tcl        worst slacks of the routed logic, one corner
# ------------------------------------------------------------------------------------------------
foreach name {KASEL_CORNER KASEL_LIB KASEL_ODB KASEL_SPEF KASEL_SDC KASEL_REPORTS} {
    if {![info exists ::env($name)]} {
        puts "timing: $name is not set"
        exit 1
    }
}
set corner  $::env(KASEL_CORNER)
set prefix  $::env(KASEL_REPORTS)/$corner

# ------------------------------------------------------------------------------------------------
# Design, constraints and parasitics
# ------------------------------------------------------------------------------------------------
foreach lib $::env(KASEL_LIB) {
    read_liberty $lib
}
read_db $::env(KASEL_ODB)

puts "== sdc begin"
read_sdc $::env(KASEL_SDC)
puts "== sdc end"

set_propagated_clock [all_clocks]
read_spef $::env(KASEL_SPEF)

# ------------------------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------------------------
puts "== check_setup begin"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "== check_setup end"

# The tree's dummy loads, unused tie outputs and dangling adder outputs have no parasitics, so
# only a driver with a load counts as unannotated.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
    if {![regexp {^\s+(\S+)$} $line -> pin_name]} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $pin_name]]
    if {$net eq "" || $net eq "NULL"} {
        continue
    }
    if {[llength [get_pins -quiet -of_objects $net]] > 1 || [llength [get_ports -quiet -of_objects $net]] > 0} {
        puts "unannotated driver: $pin_name"
        incr unannotated
    }
}
if {![regexp {Found \d+ unannotated drivers} $annotation]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
    puts "timing: annotation report not parsed"
    exit 1
}

# ------------------------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $prefix.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $prefix.hold.rpt
report_clock_skew > $prefix.skew.rpt

# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------
puts "unannotated = [expr {$unannotated + $partial}]"
puts "setup_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
