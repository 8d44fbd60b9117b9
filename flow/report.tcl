# time the routed block one corner at a time, each with its own Liberty
set run $::env(CURWAKE_RUN)
set results $run/results/sky130hd/curwake_seq/base
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $run/constraint.sdc

foreach corner {slow fast} {
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene [sta::find_scene $corner] $side]
    puts "${check}_slack_${corner}_ns = [format %.3f [expr {$slack * 1e9}]]"
  }
  report_checks -scenes $corner -path_delay max -group_path_count 5 >> $run/timing_$corner.rpt
  report_checks -scenes $corner -path_delay min -group_path_count 5 >> $run/timing_$corner.rpt
}
