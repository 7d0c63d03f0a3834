# Cases for flow/figures.tcl

source [file join $root flow figures.tcl]

# Known answers
test flow_setup_violated {
    # a recovery path that meets, then a setup path 0.7712 ns short
    near [figures::worst_slack [file join $cases flow_known setup.rpt]] -0.7712 1e-4
}
test flow_hold_single {
    near [figures::worst_slack [file join $cases flow_known hold.rpt]] 0.1373 1e-4
}
test flow_drc_two {
    equal [figures::drc_count [file join $cases flow_known 5_route_drc.rpt]] 2
}
test flow_drc_clean {
    equal [figures::drc_count [file join $cases flow_empty 5_route_drc.rpt]] 0
}
test flow_metric_final_count {
    # the per-iteration counts beside it must not be taken
    equal [figures::metric [file join $cases flow_known 5_2_route.json] detailedroute__route__drc_errors] 2
}
test flow_metric_repeated_key {
    equal [figures::metric [file join $cases flow_known 5_2_route.json] detailedroute__antenna__violating__nets] 1
}

# Worst of several, both orders
test flow_hold_worst_first {
    near [figures::worst_slack [file join $cases flow_worst_first hold.rpt]] 0.3 1e-4
}
test flow_hold_worst_last {
    near [figures::worst_slack [file join $cases flow_worst_last hold.rpt]] 0.3 1e-4
}
test flow_setup_worst_first {
    near [figures::worst_slack [file join $cases flow_worst_first setup.rpt]] -0.5 1e-4
}
test flow_setup_worst_last {
    near [figures::worst_slack [file join $cases flow_worst_last setup.rpt]] -0.5 1e-4
}

# Missing and garbled inputs
test flow_slack_missing_file {
    fails {figures::worst_slack [file join $cases flow_known absent.rpt]} "*no file*"
}
test flow_drc_missing_file {
    fails {figures::drc_count [file join $cases flow_empty absent_drc.rpt]} "*no file*"
}
test flow_metric_missing_file {
    fails {figures::metric [file join $cases flow_empty 5_2_route.json] detailedroute__route__drc_errors} "*no file*"
}
test flow_slack_no_paths {
    fails {figures::worst_slack [file join $cases flow_empty hold.rpt]} "*no slack*"
}
test flow_slack_garbled_number {
    fails {figures::worst_slack [file join $cases flow_garbled slack_letter.rpt]} "*unparsed slack line*"
}
test flow_slack_verdict_against_sign {
    fails {figures::worst_slack [file join $cases flow_garbled slack_sign.rpt]} "*marked VIOLATED*"
}
test flow_drc_record_cut_short {
    fails {figures::drc_count [file join $cases flow_garbled 5_route_drc.rpt]} "*unparsed DRC line*"
}
test flow_metric_garbled_value {
    fails {figures::metric [file join $cases flow_garbled 5_2_route.json] detailedroute__route__drc_errors} "*not a whole number*"
}
test flow_metric_missing_key {
    fails {figures::metric [file join $cases flow_garbled 5_2_route.json] detailedroute__route__vias} "*has no*"
}
