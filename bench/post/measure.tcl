namespace eval measure {}

# TABLE INPUT
# ngspice writes nan and inf for a failed measure, and Tcl reads both as doubles.
proc measure::finite {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

proc measure::read_text {path} {
    if {![file readable $path]} {
        error "missing input $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc measure::read_table {path columns} {
    if {![file readable $path]} {
        error "missing input $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "garbled line in $path: $line"
        }
        foreach field $fields {
            if {![measure::finite $field]} {
                error "garbled number in $path: $line"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "no data in $path"
    }
    return $rows
}

# TUNING FIGURES
# Rows are {code f0}. Step is taken on the lower code's f0, and a pair that does not rise counts as a reversal.
proc measure::tuning {rows} {
    set rows [lsort -real -index 0 $rows]
    if {[llength $rows] < 2} {
        error "tuning needs at least two codes"
    }
    set expected 0
    foreach row $rows {
        lassign $row code f0
        if {$code != $expected} {
            error "code $expected missing from the tuning table"
        }
        if {$f0 <= 0} {
            error "f0 of code $code is not positive"
        }
        incr expected
    }

    set step_max 0.0
    set reversals 0
    set previous {}
    foreach row $rows {
        set f0 [lindex $row 1]
        if {$previous ne ""} {
            set step [expr {abs($f0 - $previous) / $previous * 100.0}]
            if {$step > $step_max} {
                set step_max $step
            }
            if {$f0 <= $previous} {
                incr reversals
            }
        }
        set previous $f0
    }
    set span [expr {[lindex $rows end 1] / double([lindex $rows 0 1])}]
    return [dict create step_max_pct $step_max reversals $reversals span_ratio $span]
}

# SPECTRUM
# Samples are {time value} in rising time, not necessarily uniform. The last whole periods of base are
# resampled by linear interpolation, so the window holds an exact number of periods and leaks nothing.
proc measure::spectrum {samples base periods harmonics} {
    if {$base <= 0 || $periods < 1} {
        error "spectrum needs a positive base frequency and at least one period"
    }
    set count [llength $samples]
    if {$count < 2} {
        error "spectrum needs samples"
    }
    set stop [lindex $samples end 0]
    set start [expr {$stop - $periods / double($base)}]
    if {$start < [lindex $samples 0 0]} {
        error "record shorter than $periods periods of $base Hz"
    }

    set highest 1
    foreach harmonic $harmonics {
        if {$harmonic < 1 || $harmonic != int($harmonic)} {
            error "harmonic $harmonic is not a positive whole number"
        }
        if {$harmonic > $highest} {
            set highest $harmonic
        }
    }
    set per_period [expr {max(64, 16 * $highest)}]
    set points [expr {$per_period * $periods}]
    set step [expr {($stop - $start) / $points}]

    set index 0
    set resampled {}
    for {set n 0} {$n < $points} {incr n} {
        set time [expr {$start + $n * $step}]
        while {$index < $count - 2 && [lindex $samples [expr {$index + 1}] 0] <= $time} {
            incr index
        }
        lassign [lindex $samples $index] t0 v0
        lassign [lindex $samples [expr {$index + 1}]] t1 v1
        if {$t1 <= $t0} {
            error "samples do not rise in time near $t0"
        }
        lappend resampled [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }

    set pi [expr {acos(-1)}]
    set amplitudes {}
    foreach harmonic $harmonics {
        set cosine 0.0
        set sine 0.0
        set n 0
        foreach value $resampled {
            set angle [expr {2.0 * $pi * $harmonic * $n / $per_period}]
            set cosine [expr {$cosine + $value * cos($angle)}]
            set sine [expr {$sine + $value * sin($angle)}]
            incr n
        }
        lappend amplitudes [expr {2.0 * hypot($cosine, $sine) / $points}]
    }
    return $amplitudes
}

proc measure::thd_pct {samples frequency periods {harmonics 9}} {
    set orders {}
    for {set k 1} {$k <= $harmonics} {incr k} {
        lappend orders $k
    }
    set amplitudes [measure::spectrum $samples $frequency $periods $orders]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0} {
        error "no fundamental at $frequency Hz"
    }
    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    return [expr {100.0 * sqrt($power) / $fundamental}]
}

# Ratio in dB of the wanted tone over the largest of the others.
proc measure::selectivity_db {wanted others} {
    if {$wanted <= 0 || ![llength $others]} {
        error "selectivity needs a wanted tone and at least one other"
    }
    set largest [measure::worst $others]
    if {$largest <= 0} {
        error "selectivity needs the other tones to be present"
    }
    return [expr {20.0 * log10($wanted / $largest)}]
}

proc measure::worst {values} {
    if {![llength $values]} {
        error "no values to pick the worst from"
    }
    set largest [lindex $values 0]
    foreach value $values {
        if {$value > $largest} {
            set largest $value
        }
    }
    return $largest
}

# THD over the last five periods of each code's record in a THD deck's run folder, as code and THD pairs
proc measure::thd_by_code {folder} {
    set result {}
    foreach row [measure::read_table [file join $folder thd_f0.txt] 2] {
        lassign $row code f0
        set code [expr {int($code)}]
        set record [measure::read_waveform [file join $folder wave$code]]
        lappend result $code [measure::thd_pct $record $f0 5]
    }
    return $result
}

# The waveform files hold time and one value a line, as ngspice's wrdata writes them with one vector.
proc measure::read_waveform {path} {
    return [measure::read_table $path 2]
}

proc measure::figure {name value} {
    if {![measure::finite $value]} {
        error "$name: '$value' is not a finite number"
    }
    puts [format "%s = %.6g" $name $value]
}

proc measure::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# Runs a post step and turns any error into a failed run.
proc measure::main {script} {
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "measurement failed: $message"
        exit 1
    }
}

# EXTRACTED CAPACITANCE
# A SPICE value in base units. The suffix is read from its first letters only, as SPICE does (pF, MEG).
proc measure::spice_value {word} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $word -> number suffix]} {
        error "'$word' is not a SPICE value"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    if {[string match meg* $suffix]} {
        set scale 1e6
    } elseif {[string match mil* $suffix]} {
        set scale 25.4e-6
    } elseif {$suffix ne ""} {
        set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
        set letter [string index $suffix 0]
        if {![dict exists $scales $letter]} {
            error "'$word' is not a SPICE value"
        }
        set scale [dict get $scales $letter]
    }
    return [expr {$number * $scale}]
}

# The lines of one subcircuit, with continuations joined and comments dropped.
proc measure::subcircuit_lines {text name} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim [regsub {(^|\s)[;$].*} $line ""]]
        if {[string index $line 0] eq "+"} {
            if {![llength $joined]} {
                error "continuation line with nothing to continue: $line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend joined $line
        }
    }

    set inside 0
    set found 0
    set lines {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            if {$found} {
                error "subcircuit $name is defined twice"
            }
            set inside 1
            set found 1
            lappend lines $line
        } elseif {$inside && $first eq ".subckt"} {
            error "subcircuit [lindex $words 1] is nested in $name"
        } elseif {$inside && $first eq ".ends"} {
            set inside 0
        } elseif {$inside} {
            lappend lines $line
        }
    }
    if {!$found} {
        error "no subcircuit $name"
    }
    if {$inside} {
        error "subcircuit $name has no .ends"
    }
    return $lines
}

# Sum of every capacitor element (C lines) on net in the named subcircuit, to ground and to other nets,
# in farads. Kit capacitors (X lines) are devices, not wiring, so they are left out. A net that is on no
# element of the subcircuit fails, so that a wrong name never reads as zero.
proc measure::net_capacitance {path subcircuit net} {
    set lines [measure::subcircuit_lines [measure::read_text $path] $subcircuit]
    set net [string tolower $net]
    set seen 0
    set total 0.0
    foreach line [lrange $lines 1 end] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {$net in [lrange $words 1 end]} {
            set seen 1
        }
        if {[string index [lindex $words 0] 0] ne "c"} {
            continue
        }
        if {[llength $words] < 4} {
            error "capacitor without a value in $path: $line"
        }
        set value [lindex $words 3]
        if {[catch {measure::spice_value $value} farads]} {
            error "unreadable capacitor value in $path: $line"
        }
        if {$net in [lrange $words 1 2]} {
            set total [expr {$total + $farads}]
        }
    }
    if {!$seen} {
        error "net $net is on no element of $subcircuit in $path"
    }
    return $total
}
