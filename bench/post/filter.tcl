source [file join [file dirname [info script]] measure.tcl]

# Tones at f0/10, f0 and 10 f0 are harmonics 1, 10 and 100 of f0/10, so one period of f0/10 holds
# whole periods of each tone and of every product between them.
measure::main {
    set f0 [lindex [measure::read_table [measure::run_file filter_f0.txt] 1] 0 0]
    set base [expr {$f0 / 10.0}]

    set bp [measure::spectrum [measure::read_waveform [measure::run_file bp.txt]] $base 1 {1 10 100}]
    lassign $bp low middle high
    measure::figure bp_low_mv [expr {$low * 1e3}]
    measure::figure bp_f0_mv [expr {$middle * 1e3}]
    measure::figure bp_high_mv [expr {$high * 1e3}]
    measure::figure bp_select_db [measure::selectivity_db $middle [list $low $high]]

    set lp [measure::spectrum [measure::read_waveform [measure::run_file lp.txt]] $base 1 {1 10 100}]
    lassign $lp low middle high
    measure::figure lp_low_mv [expr {$low * 1e3}]
    measure::figure lp_f0_mv [expr {$middle * 1e3}]
    measure::figure lp_high_mv [expr {$high * 1e3}]
    measure::figure lp_select_db [measure::selectivity_db $low [list $high]]
}
