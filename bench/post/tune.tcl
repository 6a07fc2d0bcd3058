source [file join [file dirname [info script]] measure.tcl]

measure::main {
    set rows [measure::read_table [measure::run_file f0.txt] 3]
    foreach row [lsort -real -index 0 $rows] {
        lassign $row code f0 phase
        set code [expr {int($code)}]
        measure::figure f0_code${code}_mhz [expr {$f0 / 1e6}]
        set phases($code) $phase
    }
    foreach row [measure::read_table [measure::run_file offset.txt] 2] {
        lassign $row code offset
        set offsets([expr {int($code)}]) $offset
    }

    set figures [measure::tuning [lmap row $rows {lrange $row 0 1}]]
    dict for {name value} $figures {
        measure::figure $name $value
    }
    foreach code {0 15} {
        measure::figure bp_phase_code${code}_deg $phases($code)
        measure::figure z_offset_code${code}_mv $offsets($code)
    }
}
