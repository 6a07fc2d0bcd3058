source [file join [file dirname [info script]] .. bench post measure.tcl]

set results [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/sweeps"}]
set output [expr {[llength $argv] > 1 ? [lindex $argv 1] : "doc/sweeps.rst"}]
set corners {tt slow_cold fast_hot slow_hot fast_cold}
set codes {0 8 15}
set kinds {
    bp mVpp {5 10 20 30 50 70 100} 20 3.0 "BP THD at f0 against the input at VIN"
    lp uApp {0.5 1 2 3 4 5} 2 2.0 "LP THD at f0 against the input at IIN"
}

# Input at which THD first reaches limit, interpolated between levels, or empty above the sweep.
proc crossing {points limit} {
    set previous {}
    foreach {input thd} $points {
        if {$thd >= $limit} {
            if {$previous eq {}} {
                return "below [format %g $input]"
            }
            lassign $previous low low_thd
            return [format %.3g [expr {$low + ($input - $low) * ($limit - $low_thd) / ($thd - $low_thd)}]]
        }
        set previous [list $input $thd]
    }
    return "above [format %g $input]"
}

# Rows of corner, code, kind, input and THD, as bench/sweeps.tcl writes them.
proc read_points {path} {
    set rows {}
    foreach line [split [string trim [measure::read_text $path]] \n] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 5 || ![string is integer [lindex $row 1]] || [lindex $row 2] ni {bp lp}
            || ![measure::finite [lindex $row 3]] || ![measure::finite [lindex $row 4]]} {
            error "garbled line in $path: $line"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "no data in $path"
    }
    return $rows
}

# RESULTS
set missing {}
set all [open [file join $results thd.txt] w]
foreach corner $corners {
    set path [file join $results $corner spec sweeps $corner thd.txt]
    if {[catch {read_points $path} rows]} {
        lappend missing $corner
        continue
    }
    foreach row $rows {
        lassign $row - code kind input thd
        dict set thd_of $corner $code $kind [format %g $input] $thd
        puts $all [join $row]
    }
}
close $all
set transistor {}
set path [file join $results tt spec sweeps tt thd_transistor.txt]
if {![catch {read_points $path} rows]} {
    set transistor $rows
}

# TABLE
set text "THD sweeps\n==========\n\n"
append text "These tables come from ``make sweeps`` ([string trim [measure::read_text [file join $results run.txt]]]),\n"
append text "which runs the sweeps bench (bench/sweeps.tcl) at each corner. The bench fits the Verilog-A VCII to\n"
append text "the extracted core at that corner and runs the row decks thd_bp and thd_lp on the model at each\n"
append text "input level. Each THD is taken over the last five of 12 periods at the code's f0. This file is\n"
append text "written by doc/sweeps.tcl.\n\n"
if {[llength $missing]} {
    append text "No results were read for [join $missing {, }]: the sweeps bench failed there.\n\n"
}
foreach {kind unit levels row_level limit title} $kinds {
    append text "$title\n[string repeat - [string length $title]]\n\n"
    append text "THD in % on the model. The column at $row_level $unit is the level of the specification's row\n"
    append text "(limit $limit %), and a figure there above the limit is marked \"over\". The last column is the\n"
    append text "input at which THD reaches 3 %, in $unit.\n\n"
    append text ".. list-table::\n   :header-rows: 1\n\n   * - Corner\n     - Code\n"
    foreach level $levels {
        append text "     - $level\n"
    }
    append text "     - 3 % at\n"
    foreach corner $corners {
        if {$corner in $missing} continue
        foreach code $codes {
            append text "   * - $corner\n     - $code\n"
            set points {}
            foreach level $levels {
                if {[catch {dict get $thd_of $corner $code $kind $level} thd]} {
                    append text "     - missing\n"
                    continue
                }
                set cell [format %.2f $thd]
                if {$level == $row_level && $thd > $limit} {
                    append cell " over"
                }
                append text "     - $cell\n"
                lappend points $level $thd
            }
            append text "     - [crossing $points 3.0]\n"
        }
    }
    append text "\n"
}

append text "Model against transistors\n-------------------------\n\n"
append text "One point of each sweep, at code 8 and tt, also run on the extracted core in the same bench.\n\n"
append text ".. list-table::\n   :header-rows: 1\n\n   * - Point\n     - Model THD (%)\n     - Transistor THD (%)\n"
foreach row $transistor {
    lassign $row corner code kind input thd
    set model [expr {[catch {dict get $thd_of $corner $code $kind [format %g $input]} value] ? "missing" : [format %.2f $value]}]
    set unit [expr {$kind eq "bp" ? "mVpp" : "uApp"}]
    append text "   * - [string toupper $kind] [format %g $input] $unit, code $code, $corner\n     - $model\n     - [format %.2f $thd]\n"
}
if {![llength $transistor]} {
    append text "\nThe transistor points were not read: the tt run failed.\n"
}

set stream [open $output w]
puts -nonewline $stream $text
close $stream
if {[llength $missing] || ![llength $transistor]} {
    exit 1
}
