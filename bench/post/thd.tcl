source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set values {}
    foreach {code thd} [measure::thd_by_code [measure::run_file ""]] {
        measure::figure thd_code${code}_pct $thd
        lappend values $thd
    }
    measure::figure thd_pct [measure::worst $values]
}
