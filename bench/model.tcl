source [file join [file dirname [info script]] .. model extract.tcl]

proc f0_table {folder} {
    set table {}
    foreach row [measure::read_table [file join $folder f0.txt] 3] {
        lassign $row code f0 phase
        dict set table [expr {int($code)}] [list $f0 $phase]
    }
    if {[dict size $table] != 16} {
        error "$folder/f0.txt holds [dict size $table] codes, not 16"
    }
    return $table
}

measure::main {
    set run $env(SIGNOFF_DIR)
    set card [extract::fit_core $run]

    # BOTH FILTERS, THE TUNE DECK OVER THE 16 CODES
    extract::ngspice [extract::deck bench/tune.sp [file join $run transistor] [extract::transistor_head]]
    extract::ngspice [extract::deck bench/tune.sp [file join $run model] [extract::model_head $card]]
    set transistor [f0_table [file join $run transistor]]
    set model [f0_table [file join $run model]]

    # COMPARISON
    set pairs_transistor {}
    set pairs_model {}
    dict for {code values} $transistor {
        set f0_model [lindex [dict get $model $code] 0]
        lappend pairs_transistor $code [lindex $values 0]
        lappend pairs_model $code $f0_model
        measure::figure f0_code${code}_transistor_mhz [expr {[lindex $values 0] / 1e6}]
        measure::figure f0_code${code}_model_mhz [expr {$f0_model / 1e6}]
    }
    foreach code {0 15} {
        measure::figure bp_phase_code${code}_transistor_deg [lindex [dict get $transistor $code] 1]
        measure::figure bp_phase_code${code}_model_deg [lindex [dict get $model $code] 1]
    }
    lassign [fit::worst_error $pairs_model $pairs_transistor] worst worst_code
    measure::figure worst_code $worst_code
    measure::figure f0_error_pct $worst

    # THE MODEL'S OWN TUNING
    set rows {}
    foreach {code f0} $pairs_model {
        lappend rows [list $code $f0]
    }
    set tuning [measure::tuning $rows]
    measure::figure model_step_max_pct [dict get $tuning step_max_pct]
    measure::figure model_reversals [dict get $tuning reversals]
}
