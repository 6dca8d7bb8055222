# write_sdc leaves out the derates, so they are taken again from the constraints
set channel [open $::env(NUTAP_SDC)]
foreach line [split [read $channel] \n] {
    if {[string match "set_timing_derate *" $line]} { eval $line }
}
close $channel

set physical [find_physical_only_masters]
set micron [[[ord::get_db] getTech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {[$master getName] in $physical} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}

set report [open $::env(REPORTS_DIR)/6_figures.rpt w]
puts $report "cells $cells"
puts $report [format "area_um2 %.3f" $area]
foreach corner $::env(CORNERS) {
    # Every net is taken to switch once in ten reference cycles. Activity propagated from the inputs through
    # the adder trees put the placed logic at 166 mW (slow) and 286 mW (fast). The setting is made again for
    # each corner, because a second report after one setting read zero.
    set_power_activity -global -activity 0.1 -duty 0.5
    set power_file $::env(REPORTS_DIR)/6_power_$corner.rpt
    report_power -corner $corner > $power_file
    set total unread
    set text [read [set channel [open $power_file]]]
    close $channel
    regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total
    puts $report "corner $corner setup_ps [worst_slack -max -corner $corner] hold_ps [worst_slack -min -corner $corner]\
        power_w $total"
}
close $report
