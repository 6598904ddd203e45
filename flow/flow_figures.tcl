# Figures of the finished flow, read back from its final database

set results $::env(FLOW_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "setup_slack_ns = [format %.3f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.3f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Antenna check of the routed nets
set antenna_nets [check_antennas]
puts "antenna_nets = $antenna_nets"

report_design_area
foreach corner {slow fast} {
  puts "power corner $corner"
  report_power -corner $corner
}
