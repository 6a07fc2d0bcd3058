source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set rows [measure::read_table [measure::run_file f0.txt] 3]
    foreach row [lsort -real -index 0 $rows] {
        lassign $row code f0 phase
        measure::figure f0_code[expr {int($code)}]_mhz [expr {$f0 / 1e6}]
        set phases([expr {int($code)}]) $phase
    }

    set figures [measure::tuning [lmap row $rows {lrange $row 0 1}]]
    dict for {name value} $figures {
        measure::figure $name $value
    }
    foreach code {0 15} {
        measure::figure bp_phase_code${code}_deg $phases($code)
    }
}
