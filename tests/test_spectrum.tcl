# Uneven time steps, as a transient leaves them.
proc tone_record {frequency periods terms} {
    set samples {}
    set pi [expr {acos(-1)}]
    set stop [expr {$periods / double($frequency)}]
    set highest 1
    foreach term $terms {
        set highest [expr {max($highest, [lindex $term 0])}]
    }
    set time 0.0
    set n 0
    while {$time <= $stop} {
        set value 1.65
        foreach term $terms {
            lassign $term harmonic amplitude phase
            set value [expr {$value + $amplitude * sin(2 * $pi * $harmonic * $frequency * $time + $phase)}]
        }
        lappend samples [list $time $value]
        set time [expr {$time + (0.6 + 0.4 * ($n % 3)) / ($highest * $frequency * 200.0)}]
        incr n
    }
    return $samples
}

check thd_known_distortion {
    set record [tone_record 1.5e6 12 {{1 0.5 0.3} {2 0.015 1.1} {3 0.005 -0.4}}]
    expect_near [measure::thd_pct $record 1.5e6 5] [expr {100 * hypot(0.015, 0.005) / 0.5}] 0.005
}

check thd_pure_tone_is_clean {
    set record [tone_record 1.2e6 8 {{1 0.01 0}}]
    expect_near [measure::thd_pct $record 1.2e6 4] 0.0 0.002
}

check spectrum_amplitude_scale {
    set record [tone_record 1.0e6 6 {{1 0.25 0.7}}]
    expect_near [lindex [measure::spectrum $record 1.0e6 4 {1}] 0] 0.25 0.0005
}

check spectrum_separates_three_tones {
    set record [tone_record 150e3 3 {{1 0.02 0} {10 0.08 0.5} {100 0.004 1.0}}]
    lassign [measure::spectrum $record 150e3 2 {1 10 100}] low mid high
    expect_near $low 0.02 0.0002
    expect_near $mid 0.08 0.0008
    expect_near $high 0.004 0.0002
}

check spectrum_short_record_fails {
    set record [tone_record 1.0e6 2 {{1 0.1 0}}]
    expect_error {measure::spectrum $record 1.0e6 5 {1}} "record shorter*"
}

check waveform_garbled_file_fails {
    expect_error {measure::read_waveform [file join $cases waveform_garbled.txt]} "garbled*"
}

check selectivity_either_order {
    expect_near [measure::selectivity_db 1.0 {0.1 0.25}] [expr {20 * log10(4)}] 1e-9
    expect_near [measure::selectivity_db 1.0 {0.25 0.1}] [expr {20 * log10(4)}] 1e-9
}

check selectivity_sign {
    expect_near [measure::selectivity_db 0.25 {1.0 0.1}] [expr {-20 * log10(4)}] 1e-9
}

check worst_either_order {
    expect_near [measure::worst {1.2 2.9 0.4}] 2.9 0
    expect_near [measure::worst {2.9 0.4 1.2}] 2.9 0
    expect_near [measure::worst {0.4 1.2 2.9}] 2.9 0
}

check worst_of_nothing_fails {
    expect_error {measure::worst {}} "no values*"
}

# A THD run folder with two codes, written where the tests run
proc thd_folder {records} {
    set folder [file join [pwd] build tests thd_run]
    file delete -force $folder
    file mkdir $folder
    set table [open [file join $folder thd_f0.txt] w]
    foreach {code frequency terms} $records {
        puts $table "$code $frequency"
        set wave [open [file join $folder wave$code] w]
        foreach sample [tone_record $frequency 12 $terms] {
            puts $wave $sample
        }
        close $wave
    }
    close $table
    return $folder
}

check thd_by_code_known_answers {
    set folder [thd_folder {15 1.8e6 {{1 0.5 0} {2 0.01 0.2}} 0 1.2e6 {{1 0.5 0} {2 0.02 0.2}}}]
    set result [measure::thd_by_code $folder]
    expect_near [llength $result] 4 0
    expect_near [lindex $result 0] 15 0
    expect_near [lindex $result 1] 2.0 0.005
    expect_near [lindex $result 2] 0 0
    expect_near [lindex $result 3] 4.0 0.005
}

check thd_by_code_missing_wave_fails {
    set folder [thd_folder {8 1.5e6 {{1 0.5 0}}}]
    file delete [file join $folder wave8]
    expect_error {measure::thd_by_code $folder} "missing input*"
}
