# control routed timing
set results $::env(RESULTS)
set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

read_db $results/5_route.odb
define_corners slow fast
read_liberty -corner slow $cells/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $cells/sky130_fd_sc_hd__ff_n40C_1v95.lib

# extract the slow corner with maximum RC and the fast one with minimum
define_process_corner -ext_model_index 0 rc
foreach {corner rc} {slow max fast min} {
    extract_parasitics -ext_model_file $rules.$rc.calibre
    write_spef $results/control_$corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $results/control_$corner.spef
}
report_parasitic_annotation -report_unannotated

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
check_setup -verbose

# report each corner, then the worst of both
foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded
    report_checks -corner $corner -path_delay min -format full_clock_expanded
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner \
        [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}
puts [format "setup_slack_ns = %.3f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [sta::worst_slack -min]]
