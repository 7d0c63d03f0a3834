# Bias lines post script: one operating point, lines against the block's

proc lines_folder {name values} {
    set folder [case_folder $name]
    write_rows [file join $folder bias_lines.dat] \
        "vdd v(xdut.vb_cg) v(lines_cg) v(xdut.vb_cas) v(lines_cas) v(xdut.vb_sink) v(lines_sink)" \
        [list "1.8 $values"]
    return $folder
}

test post_bias_lines_worst_last {
    set figures [run_post_script bias_lines.tcl \
        [lines_folder lines_worst_last "1.278 1.279 1.779 1.777 1.011 1.006"]]
    near [dict get $figures vb_cg_diff_mv] 1.0 1e-6
    near [dict get $figures vb_cas_diff_mv] -2.0 1e-6
    near [dict get $figures vb_sink_diff_mv] -5.0 1e-6
    near [dict get $figures vb_sink_v] 1.011 1e-9
    near [dict get $figures worst_mv] 5.0 1e-6
}
test post_bias_lines_worst_first {
    set figures [run_post_script bias_lines.tcl \
        [lines_folder lines_worst_first "1.278 1.283 1.779 1.777 1.011 1.010"]]
    near [dict get $figures vb_cg_diff_mv] 5.0 1e-6
    near [dict get $figures worst_mv] 5.0 1e-6
}
test post_bias_lines_missing {
    set folder [case_folder lines_missing]
    fails {run_post_script bias_lines.tcl $folder} "*no file*"
}
test post_bias_lines_garbled {
    fails {run_post_script bias_lines.tcl [lines_folder lines_garbled "1.278 1.279 1.779 - 1.011 1.006"]} \
        "*not a number*"
}
test post_bias_lines_two_points {
    set folder [case_folder lines_two_points]
    write_rows [file join $folder bias_lines.dat] \
        "vdd v(xdut.vb_cg) v(lines_cg) v(xdut.vb_cas) v(lines_cas) v(xdut.vb_sink) v(lines_sink)" \
        {"1.8 1.278 1.278 1.779 1.779 1.011 1.011" "1.9 1.278 1.278 1.779 1.779 1.011 1.011"}
    fails {run_post_script bias_lines.tcl $folder} "*one expected*"
}
