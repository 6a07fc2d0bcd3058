proc geometric {first ratio count} {
    set rows {}
    for {set code 0} {$code < $count} {incr code} {
        lappend rows [list $code [expr {$first * pow($ratio, $code)}]]
    }
    return $rows
}

check tuning_known_ratio {
    set figures [measure::tuning [geometric 1.2e6 1.03 16]]
    expect_near [dict get $figures step_max_pct] 3.0 1e-9
    expect_near [dict get $figures reversals] 0 0
    expect_near [dict get $figures span_ratio] [expr {pow(1.03, 15)}] 1e-9
}

check tuning_largest_step_first {
    set rows [geometric 1.0e6 1.02 16]
    lset rows 0 1 [expr {[lindex $rows 1 1] / 1.05}]
    expect_near [dict get [measure::tuning $rows] step_max_pct] 5.0 1e-9
}

check tuning_largest_step_last {
    set rows [geometric 1.0e6 1.02 16]
    lset rows 15 1 [expr {[lindex $rows 14 1] * 1.05}]
    expect_near [dict get [measure::tuning $rows] step_max_pct] 5.0 1e-9
}

check tuning_counts_dip_and_flat_pair {
    set rows [geometric 1.0e6 1.03 16]
    lset rows 7 1 [expr {[lindex $rows 6 1] * 0.99}]
    lset rows 12 1 [lindex $rows 11 1]
    set figures [measure::tuning $rows]
    expect_near [dict get $figures reversals] 2 0
}

check tuning_falling_table_is_not_a_small_step {
    set rows [geometric 1.5e6 [expr {1 / 1.04}] 16]
    set figures [measure::tuning $rows]
    expect_near [dict get $figures step_max_pct] [expr {100 * (1 - 1 / 1.04)}] 1e-9
    expect_near [dict get $figures reversals] 15 0
    expect_near [dict get $figures span_ratio] [expr {pow(1.04, -15)}] 1e-9
}

check tuning_reads_unsorted_file {
    set figures [measure::tuning [measure::read_table [file join $cases tune_f0_unsorted.txt] 2]]
    expect_near [dict get $figures span_ratio] 1.5 1e-12
    expect_near [dict get $figures step_max_pct] [expr {100 * (1.5 / 1.125 - 1)}] 1e-9
    expect_near [dict get $figures reversals] 1 0
}

check tuning_missing_code_fails {
    set rows [geometric 1.0e6 1.03 16]
    expect_error {measure::tuning [lreplace $rows 5 5]} "code 5 missing*"
}

check tuning_garbled_file_fails {
    expect_error {measure::read_table [file join $cases tune_f0_garbled.txt] 2} "garbled*"
}

check tuning_missing_file_fails {
    expect_error {measure::read_table [file join $cases no_such_file.txt] 2} "missing input*"
}

check tuning_empty_file_fails {
    expect_error {measure::read_table [file join $cases empty.txt] 2} "no data*"
}
