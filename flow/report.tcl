# Slack at the slow and fast corners and power at typical, on the routed back end
set results $::env(RESULTS_DIR)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

read_db $results/6_final.odb

define_corners slow fast typical
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $liberty/sky130_fd_sc_hd__tt_025C_1v80.lib

set ::clock_tree_built 1
read_sdc $::env(LESTREL_SDC)
# The flow extracts one SPEF with its nominal rules, and every corner reads it.
foreach corner {slow fast typical} {
    read_spef -corner $corner $results/6_final.spef
}

# Slack
foreach corner {slow fast} {
    foreach side {max min} {
        puts [format "slack %s %s %.4f" $corner $side [sta::worst_slack -corner $corner -$side]]
    }
}

# Unrouted nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial]} continue
    if {[$net getITermCount] + [$net getBTermCount] < 2} continue
    if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts "unrouted_nets $unrouted"

# Power
report_power -corner typical
