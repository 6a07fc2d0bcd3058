source [file join [file dirname [info script]] measure.tcl]

# THD over the last five periods of each code's record
measure::main {
    set values {}
    foreach row [measure::read_table [measure::run_file thd_f0.txt] 2] {
        lassign $row code f0
        set code [expr {int($code)}]
        set record [measure::read_waveform [measure::run_file wave$code]]
        set thd [measure::thd_pct $record $f0 5]
        measure::figure thd_code${code}_pct $thd
        lappend values $thd
    }
    measure::figure thd_pct [measure::worst $values]
}
