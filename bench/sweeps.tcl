source [file join [file dirname [info script]] .. model extract.tcl]

# Input levels, peak, as the row decks set them
set levels {
    bp {vin1 = 10m} {2.5m 5m 10m 15m 25m 35m 50m} 2000.0 mvpp
    lp {iin1 = 1u} {0.25u 0.5u 1u 1.5u 2u 2.5u} 2e6 uapp
}

proc value {text} {
    return [expr [string map {m e-3 u e-6} $text]]
}

# THD of codes 0, 8 and 15 in one run folder of a THD deck, as code and THD pairs
proc thd_of {folder} {
    set result [measure::thd_by_code $folder]
    if {[llength $result] != 6} {
        error "$folder holds [expr {[llength $result] / 2}] codes, not 3"
    }
    return $result
}

# A row deck with its one input level swapped for another, refused if the level is not found.
proc leveled {kind setting level folder head} {
    set name bench/thd_$kind.sp
    set text [extract::read_text [file join $extract::root $name]]
    set wanted [lindex [split $setting =] 0]=
    if {[string first "alterparam $setting" $text] < 0} {
        error "$name no longer sets '$setting'"
    }
    return [extract::deck $name $folder $head [list "alterparam $setting" "alterparam $wanted $level"]]
}

measure::main {
    set run $env(SIGNOFF_DIR)
    set card [extract::fit_core $run]
    set table [open [file join $run thd.txt] w]
    set points [open [file join $run thd_transistor.txt] w]

    # MODEL SWEEPS
    foreach {kind setting list scale unit} $levels {
        foreach level $list {
            set input [format %g [expr {[value $level] * $scale}]]
            set folder [file join $run sweep_${kind}_$input]
            extract::ngspice [leveled $kind $setting $level $folder [extract::model_head $card]]
            foreach {code thd} [thd_of $folder] {
                measure::figure thd_${kind}_code${code}_[string map {. p} $input]${unit}_pct $thd
                puts $table "$env(SIGNOFF_CORNER) $code $kind $input [format %.6g $thd]"
            }
        }
    }

    # ONE TRANSISTOR POINT OF EACH SWEEP AT TT
    if {$env(SIGNOFF_CORNER) eq "tt"} {
        foreach {kind setting list scale unit} $levels {
            set level [lindex [split $setting] end]
            set input [format %g [expr {[value $level] * $scale}]]
            set folder [file join $run transistor_$kind]
            set path [leveled $kind $setting $level $folder [extract::transistor_head]]
            set text [extract::read_text $path]
            if {[string first "foreach code 0 8 15" $text] < 0} {
                error "bench/thd_$kind.sp no longer loops over codes 0, 8 and 15"
            }
            extract::write_text $path [string map {"foreach code 0 8 15" "foreach code 8"} $text]
            extract::ngspice $path
            lassign [measure::thd_by_code $folder] - thd
            measure::figure thd_${kind}_code8_[string map {. p} $input]${unit}_transistor_pct $thd
            puts $points "$env(SIGNOFF_CORNER) 8 $kind $input [format %.6g $thd]"
        }
    }
    close $table
    close $points
}
