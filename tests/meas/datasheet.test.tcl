# Cases for doc/datasheet_table.tcl

source [file join $root doc datasheet_table.tcl]

proc sheet_table {folder configs} {
    global root cases
    set paths [lmap config $configs {file join tests cases datasheet_known $config.toml}]
    datasheet::table $root $paths [file join $cases $folder]
}

# The table's line for the row with this text
proc sheet_line {table about} {
    set line [lsearch -inline -glob [split $table "\n"] "| $about |*"]
    if {$line eq ""} {
        error "no line for '$about'"
    }
    return $line
}

# Known answers: limits, four corners, rounding to 4 digits, stretch marks,
# rows with no value, and a view from each sort of bench
test datasheet_header {
    equal [lrange [split [sheet_table datasheet_known sheet] "\n"] 0 1] [list \
        "| Row | Limit | tt | ss_cold | ss_hot | ff_cold | View | Bench |" \
        "|---|---|---|---|---|---|---|---|"]
}
test datasheet_min_row {
    equal [sheet_line [sheet_table datasheet_known sheet] "Gain at the calibrated code"] \
        "| Gain at the calibrated code | >= 13 dB | 19.55 | 22.78 | 16.83 | 9.877 | extracted | calib |"
}
test datasheet_max_row {
    equal [sheet_line [sheet_table datasheet_known sheet] "S11, worst over the band"] \
        "| S11, worst over the band | <= -8 dB | -14.55 | -14.04 | -7.25 | -13.24 | extracted | s11 |"
}
test datasheet_range_limit {
    equal [sheet_line [sheet_table datasheet_known sheet] "Low mode step"] \
        "| Low mode step | 10 to 18 dB | 13.94 | 14.35 | 11.43 | 16.98 | extracted | lowmode |"
}
test datasheet_out_of_reach_marked {
    equal [sheet_line [sheet_table datasheet_known sheet] "Detector ratio (out of reach, unmet)"] \
        "| Detector ratio (out of reach, unmet) | >= 1.8 | 1.912 | 1.605 | 1.943 | 1.847 | extracted | calib |"
}
test datasheet_stretch_kept_once {
    equal [sheet_line [sheet_table datasheet_known sheet] "Noise figure, typical (stretch)"] \
        "| Noise figure, typical (stretch) | <= 5 dB | 4.803 |  |  |  | extracted | noise |"
}
test datasheet_stretch_added_and_not_run {
    equal [sheet_line [sheet_table datasheet_known sheet] "Model yield (stretch)"] \
        "| Model yield (stretch) | >= 95 % |  | 97.2 | not run |  | model | model_mc |"
}
test datasheet_no_value_not_run {
    equal [sheet_line [sheet_table datasheet_known sheet] "Logic bench failures"] \
        "| Logic bench failures | <= 0 | not run |  |  |  | RTL | rtl |"
}
test datasheet_flow_view {
    equal [sheet_line [sheet_table datasheet_known sheet] "Setup slack, slow"] \
        "| Setup slack, slow | >= 0 ns | 1.25 |  |  |  | routed logic | flow |"
}
test datasheet_analog_netlist_view {
    set table [sheet_table datasheet_known {sheet core}]
    equal [llength [split $table "\n"]] 13
    equal [sheet_line $table "Noise figure, core extracted"] \
        "| Noise figure, core extracted | <= 6.5 dB | 4.803 | 3.906 | 5.822 | 3.841 | schematic | noise |"
}

# Samples and a statistic, least and greatest in both orders
test datasheet_samples_least_first {
    equal [sheet_line [sheet_table datasheet_known sheet] "Detector level with mismatch"] \
        "| Detector level with mismatch | >= 150 mV |  |  | 181.3 to 193.1 (3 samples) | 402.6 to 455.5 (3 samples) | extracted | calib |"
}
test datasheet_samples_greatest_first {
    equal [sheet_line [sheet_table datasheet_swapped sheet] "Detector level with mismatch"] \
        "| Detector level with mismatch | >= 150 mV |  |  | 181.3 to 193.1 (3 samples) | 402.6 to 455.5 (3 samples) | extracted | calib |"
}
test datasheet_statistic_low_first {
    equal [sheet_line [sheet_table datasheet_known sheet] "Comparator offset, 3 sigma"] \
        "| Comparator offset, 3 sigma | -12 to 12 mV |  | -7.537 to 6.267 (3sigma of 30 samples) |  |  | extracted | offset |"
}
test datasheet_statistic_high_first {
    equal [sheet_line [sheet_table datasheet_swapped sheet] "Comparator offset, 3 sigma"] \
        "| Comparator offset, 3 sigma | -12 to 12 mV |  | -7.537 to 6.267 (3sigma of 30 samples) |  |  | extracted | offset |"
}

# Quoted fields
test datasheet_csv_quotes {
    equal [datasheet::fields {a,"b, ""c""",,"d"} test] [list a {b, "c"} "" d]
}

# Configurations, with an include ahead of the own rows
test datasheet_config_include {
    set config [datasheet::read_config $root tests/cases/datasheet_config/include.toml]
    equal [dict get $config kind] models
    equal [dict get $config corners] tt
    equal [lmap spec [dict get $config specs] {dict get $spec name}] {locked own}
}

# Document between its markers
test datasheet_markers {
    set folder [file join $root build tests datasheet]
    file mkdir $folder
    set path [file join $folder datasheet.md]
    file copy -force [file join $cases datasheet_known datasheet.md] $path
    datasheet::replace $path "| new |\n| table |"
    set lines [datasheet::read_lines $path]
    equal [llength $lines] 10
    equal [lrange $lines 4 7] [list $datasheet::begin "| new |" "| table |" $datasheet::end]
    equal [lindex $lines end] "Text below the table."
}

# Missing, garbled and unknown inputs
test datasheet_missing_values {
    fails {sheet_table datasheet_absent sheet} "*no file*values.csv"
}
test datasheet_missing_config {
    fails {datasheet::read_config $root tests/cases/datasheet_config/absent.toml} "*no file*"
}
test datasheet_unknown_bench {
    fails {datasheet::table $root tests/cases/datasheet_unknown/sheet.toml [file join $cases datasheet_unknown]} \
        "*unknown bench tune*"
}
test datasheet_csv_unclosed_quote {
    fails {datasheet::read_values [file join $cases datasheet_garbled unclosed_quote.csv]} "*line 2: garbled line*"
}
test datasheet_csv_unclosed_first_field {
    fails {datasheet::read_values [file join $cases datasheet_garbled unclosed_first.csv]} "*line 2: garbled line*"
}
test datasheet_csv_stray_quote {
    fails {datasheet::read_values [file join $cases datasheet_garbled stray_quote.csv]} "*line 2: garbled line*"
}
test datasheet_csv_short_line {
    fails {datasheet::read_values [file join $cases datasheet_garbled short_line.csv]} "*line 3: 4 fields against 5 columns"
}
test datasheet_csv_letter_value {
    fails {datasheet::read_values [file join $cases datasheet_garbled letter_value.csv]} "*'19.5S' is not a number"
}
test datasheet_csv_missing_column {
    fails {datasheet::read_values [file join $cases datasheet_garbled no_netlist.csv]} "*no column netlist"
}
test datasheet_config_unknown_key {
    fails {datasheet::read_config $root tests/cases/datasheet_config/unknown_key.toml} "*line 7: row key 'at'*"
}
test datasheet_config_quoted_limit {
    fails {datasheet::read_config $root tests/cases/datasheet_config/quoted_limit.toml} "*line 6: unread value*"
}
test datasheet_config_no_figure {
    fails {datasheet::read_config $root tests/cases/datasheet_config/no_figure.toml} "*a row without figure*"
}
test datasheet_config_split_array {
    fails {datasheet::read_config $root tests/cases/datasheet_config/split_array.toml} "*line 7: unread value*"
}
test datasheet_config_unseparated_array {
    fails {datasheet::read_config $root tests/cases/datasheet_config/unseparated_array.toml} "*line 7: unread value*"
}
test datasheet_no_markers {
    fails {datasheet::replace [file join $cases datasheet_known no_end.md] "| table |"} "*needs one line*"
}

# Values that disagree with their row
test datasheet_value_off_its_corners {
    fails {datasheet::row_line {name power figure power.power_mw unit mW max 15 corners tt} models \
        {tt ss_cold} {{ss_cold 6.3 mW schematic}}} "*unexpected value at 'ss_cold'"
}
test datasheet_value_twice {
    fails {datasheet::row_line {name power figure power.power_mw unit mW max 15} models \
        {tt ss_cold} {{tt 6.3 mW schematic} {tt 6.4 mW schematic}}} "*unexpected value at 'tt'"
}
test datasheet_value_other_unit {
    fails {datasheet::row_line {name power figure power.power_mw unit mW max 15} models \
        {tt ss_cold} {{tt 6.3 uW schematic}}} "*unit 'uW'*"
}
test datasheet_value_of_no_row {
    fails {datasheet::table $root tests/cases/datasheet_unknown/sheet.toml [file join $cases datasheet_known]} \
        "*row gain that*lacks"
}
