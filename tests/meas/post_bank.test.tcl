# Bank post script: a tank of 10 nH with 300 fF plus 7.6 fF a code and Q of 6,
# swept over the band in 1 MHz steps

proc band_f0 {code} {
    expr {1.0 / (2 * 3.141592653589793 * sqrt(10e-9 * (300e-15 + $code * 7.6e-15)))}
}

proc band_gain_db {code f} {
    set f0 [band_f0 $code]
    expr {20.0 - 10 * log10(1 + (6.0 * ($f / $f0 - $f0 / $f)) ** 2)}
}

proc band_folder {name} {
    set folder [case_folder $name]
    for {set code 0} {$code < 32} {incr code} {
        set f0 [band_f0 $code]
        set rows {}
        for {set k 0} {$k <= 75} {incr k} {
            set f [expr {2.405e9 + $k * 1e6}]
            set detune [expr {6.0 * ($f / $f0 - $f0 / $f)}]
            set magnitude [expr {10.0 / sqrt(1.0 + $detune ** 2)}]
            set phase [expr {-atan($detune)}]
            lappend rows "$f [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]"
        }
        write_rows [file join $folder bank_$code.dat] "frequency gain gain" $rows
    }
    return $folder
}

test post_bank_known {
    set figures [run_post_script bank.tcl [band_folder bank_known]]

    # f0 is 2.44 GHz at 16.5 codes, and code 17 is a little nearer in gain;
    # the edges differ by 0.2 dB, so a swapped edge shows
    equal [dict get $figures best_code] 17
    near [dict get $figures gain_2405_db] [band_gain_db 17 2.405e9] 0.01
    near [dict get $figures gain_2480_db] [band_gain_db 17 2.480e9] 0.01
}
test post_bank_missing_code {
    set folder [band_folder bank_missing]
    file delete [file join $folder bank_30.dat]
    fails {run_post_script bank.tcl $folder} "*no file*"
}
test post_bank_garbled {
    set folder [band_folder bank_garbled]
    write_rows [file join $folder bank_17.dat] "frequency gain gain" \
        {"2.405e9 1.0 0.0" "2.44e9 x1.0 0.0" "2.48e9 1.0 0.0"}
    fails {run_post_script bank.tcl $folder} "*not a number*"
}
