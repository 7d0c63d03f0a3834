# Routed cal_fsm at one Liberty corner, for openroad -exit

foreach name {STA_LIB STA_ODB STA_SDC STA_RCX STA_SPEF STA_SETUP_REPORT STA_HOLD_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sta: $name is unset"
    }
}

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)

set ::clock_tree_built 1
read_sdc $::env(STA_SDC)

# Parasitics from the routed wires. The extractor does not annotate the
# timer itself, so its SPEF is written and read back.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)
report_parasitic_annotation

sta::redirect_file_begin $::env(STA_SETUP_REPORT)
report_checks -path_delay max -group_path_count 10 -fields {slew cap} -digits 4
sta::redirect_file_end

sta::redirect_file_begin $::env(STA_HOLD_REPORT)
report_checks -path_delay min -group_path_count 10 -fields {slew cap} -digits 4
sta::redirect_file_end
