# one Liberty corner per session
read_liberty $::env(FIGURE_LIB)
read_db $::env(FIGURE_ODB)

# parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FIGURE_RULES)
write_spef $::env(FIGURE_SPEF)
read_spef $::env(FIGURE_SPEF)

set ::clock_tree_built 1
source $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]

# timing
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "figure electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]"

if {![info exists ::env(FIGURE_LAYOUT)]} {
    exit
}

# power at one toggle in ten clocks on each input
set_power_activity -input -activity 0.1
puts "figure power_w [lindex [sta::design_power [sta::cmd_scene]] 3]"

# antennas
puts "figure antenna [check_antennas]"

# unrouted nets and cells
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terms > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
puts "figure unrouted $unrouted"

set cells 0
set area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE"} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set units [$block getDbUnitsPerMicron]
puts "figure cells $cells"
puts "figure area_um2 [expr {double($area) / $units / $units}]"
set die [$block getDieArea]
puts "figure die_area_um2 [expr {double([$die dx]) * [$die dy] / $units / $units}]"
