source [file join [file dirname [info script]] .. bench post measure.tcl]

set config crossings/sylvect_crossings.toml
set limits_file signoff/sylvect.limits.toml
set results [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/crossings"}]
set output [expr {[llength $argv] > 1 ? [lindex $argv 1] : "crossings/table.rst"}]

# Each [[header]] table of a TOML file as a dict of its plain key = value lines.
proc entries {path header} {
    set entries {}
    set inside 0
    foreach line [split [measure::read_text $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                lappend entries $current
            }
            set inside [expr {$line eq "\[\[$header\]\]"}]
            set current {}
        } elseif {$inside && [regexp {^(\w+) = (.*)$} $line -> key value]} {
            regexp {^"(.*)"$} $value -> value
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend entries $current
    }
    return $entries
}

# CROSSINGS
set corners {}
foreach entry [entries $config corner] {
    foreach key {name process vdd temp} {
        if {![dict exists $entry $key]} {
            error "corner without $key in $config"
        }
    }
    set passives [expr {[dict exists $entry res] ? [dict get $entry res] : "typ"}]
    lappend corners [list [dict get $entry name] [dict get $entry process] [dict get $entry vdd] \
        [dict get $entry temp] $passives]
}
if {![llength $corners]} {
    error "no corner in $config"
}

# LIMITS OF THE SPECIFICATION
foreach entry [entries $limits_file spec] {
    if {![dict exists $entry name]} {
        error "row without a name in $limits_file"
    }
    set row [dict get $entry name]
    if {[dict exists $entry max]} {
        set limit($row) [list max [dict get $entry max]]
    } elseif {[dict exists $entry min]} {
        set limit($row) [list min [dict get $entry min]]
    }
    set stretch($row) [expr {[dict exists $entry stretch] && [dict get $entry stretch] eq "true"}]
    set typical_only($row) [expr {[dict exists $entry corners] && [dict get $entry corners] eq {["tt"]}}]
}

# COLUMNS
# bench, figure, heading, format, row of the specification (or none)
set tuning_columns {
    {tune f0_code0_mhz {f0, code 0 (MHz)} %.4f f0_code0}
    {tune f0_code15_mhz {f0, code 15 (MHz)} %.4f f0_code15}
    {tune step_max_pct {largest step (%)} %.2f tuning_step}
    {tune reversals {reversals} %.0f tuning_monotonic}
    {tune span_ratio {span} %.3f span}
}
set block_columns {
    {dac_block count_err_max_pct {DAC unit count error (%)} %.2f {}}
    {dac_block iu_err_pct {Iu error from PTAT (%)} %.2f {}}
    {margin node1 {node 1 margin, code 15 (V)} %.3f {}}
    {current_buffer_block ratio_0_15 {ry(0)/ry(15)} %.3f {}}
    {current_buffer_block beta_code15 {beta, code 15} %.4f {}}
    {current_buffer_block x_offset_code15_mv {X offset, code 15 (mV)} %.2f {}}
    {voltage_buffer_block pm_deg {buffer PM (deg)} %.1f phase_margin}
    {voltage_buffer_block crossover_mhz {crossover (MHz)} %.2f {}}
    {voltage_buffer_block offset_mv {buffer offset (mV)} %.2f {}}
}

proc limit_text {row} {
    global limit stretch typical_only
    if {$row eq "" || ![info exists limit($row)]} {
        return ""
    }
    lassign $limit($row) sense value
    if {$sense eq "max" && $value == 0} {
        set words "0"
    } else {
        set words [expr {$sense eq "max" ? "at most $value" : "at least $value"}]
    }
    if {$stretch($row)} {
        append words ", stretch"
    }
    if {$typical_only($row)} {
        append words ", typical only"
    }
    return $words
}

# A row held at every corner is a miss here when its figure falls outside the bound.
proc missed {row value} {
    global limit stretch typical_only
    if {$row eq "" || ![info exists limit($row)] || $stretch($row) || $typical_only($row)} {
        return 0
    }
    lassign $limit($row) sense bound
    return [expr {$sense eq "max" ? $value > $bound : $value < $bound}]
}

# FIGURES
# The node 1 margin is what the node 1 array has left at code 15 in the current buffer (VDD less the
# node 1 voltage) beyond the compliance it needs in the DAC bench.
proc figures_of {corner bench} {
    global results corners
    if {$bench eq "margin"} {
        lassign [figures_of $corner current_buffer_block] state buffer
        if {$state ne "ok"} {
            return [list $state $buffer]
        }
        lassign [figures_of $corner dac_block] state dac
        if {$state ne "ok"} {
            return [list $state $dac]
        }
        if {![dict exists $buffer n1_code15_v] || ![dict exists $dac n1_headroom_v]} {
            return [list ok {}]
        }
        set vdd [lindex [lsearch -inline -index 0 $corners $corner] 2]
        set margin [expr {$vdd - [dict get $buffer n1_code15_v] - [dict get $dac n1_headroom_v]}]
        return [list ok [dict create node1 $margin]]
    }
    set base $results/$corner/$bench
    if {[file exists $base.failed]} {
        return [list failed [string trim [measure::read_text $base.failed]]]
    }
    if {![file exists $base.txt]} {
        return [list absent {}]
    }
    set values {}
    foreach line [split [measure::read_text $base.txt] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "garbled line in $base.txt: $line"
        }
        dict set values $name $value
    }
    return [list ok $values]
}

set misses {}
set incomplete 0
proc table {title columns} {
    global corners misses incomplete results
    set lines [list ".. list-table:: $title" "   :header-rows: 2" "   :stub-columns: 1" ""]
    set heading [list "   * - Crossing"]
    set bounds [list "   * - Limit"]
    foreach column $columns {
        lassign $column bench figure name format row
        lappend heading "     - $name"
        lappend bounds [string trimright "     - [limit_text $row]"]
    }
    set lines [concat $lines [list [join $heading \n] [join $bounds \n]]]
    foreach corner $corners {
        set name [lindex $corner 0]
        set cells [list "   * - $name"]
        foreach column $columns {
            lassign $column bench figure heading format row
            lassign [figures_of $name $bench] state values
            if {$state eq "failed"} {
                set cell "run failed"
                set incomplete 1
                lappend misses "$name, $bench: the run failed ($values)"
            } elseif {$state eq "absent"} {
                set cell "not run"
                set incomplete 1
                lappend misses "$name, $bench: no result in $results"
            } elseif {![dict exists $values $figure]} {
                set cell "missing"
                set incomplete 1
                lappend misses "$name, $bench: $figure was not printed"
            } else {
                set value [dict get $values $figure]
                set cell [format $format $value]
                if {[missed $row $value]} {
                    lappend misses "$name, $bench: $heading reads $cell, limit [limit_text $row]"
                    set cell "**$cell**"
                }
            }
            lappend cells "     - $cell"
        }
        lappend lines [join $cells \n]
    }
    return [join $lines \n]
}

# OUTPUT
set stamp [string trim [measure::read_text $results/run.txt]]
set conditions [list ".. list-table:: Crossings" "   :header-rows: 1" "" \
    "   * - Crossing\n     - Transistors\n     - Supply (V)\n     - Temperature (C)\n     - Passives"]
foreach corner $corners {
    lassign $corner name process vdd temp res
    lappend conditions "   * - $name\n     - $process\n     - $vdd\n     - $temp\n     - $res"
}

set blocks [table "Block benches" $block_columns]
set tuning [table "Tune bench" $tuning_columns]
set misses [lsort -unique $misses]

set handle [open $output w]
puts $handle ".. Generated by crossings/table.tcl from build/crossings/. Rerun make crossings to renew it."
puts $handle ""
puts $handle "Run: $stamp. The block benches simulate the schematic and the tune bench the extracted core."
puts $handle ""
puts $handle [join $conditions \n]
puts $handle ""
puts $handle $blocks
puts $handle ""
puts $handle $tuning
puts $handle ""
if {[llength $misses]} {
    puts $handle "Misses and failed runs in this run:"
    puts $handle ""
    foreach miss $misses {
        puts $handle "- $miss"
    }
} else {
    puts $handle "No figure misses its limit and every run completed."
}
close $handle
puts "wrote $output: [llength $corners] crossings, [llength $misses] misses or failed runs"
exit $incomplete
