source [file join [file dirname [info script]] .. bench post measure.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh doc/characteristics.tcl SIGNOFF_FOLDER RUN DATASHEET"
    exit 2
}
lassign $argv folder run datasheet
set corners {tt slow_cold fast_hot slow_hot fast_cold}

# One CSV line of values.csv: row, where, value, unit, netlist, with where quoted when it holds a comma.
proc csv_fields {line} {
    set fields {}
    while {$line ne ""} {
        if {[regexp {^"([^"]*)",?(.*)$} $line -> field line]} {
            lappend fields $field
        } elseif {[regexp {^([^,]*),?(.*)$} $line -> field line]} {
            lappend fields $field
        }
    }
    return $fields
}

# Figures of a deck's or command's own log, in the "name = number" form that the sign-off reads
proc log_figures {path} {
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [measure::read_text $path]] {
        if {![measure::finite $value]} {
            error "$path prints $name = $value"
        }
        dict set figures $name $value
    }
    return $figures
}

# ROWS
set values {}
foreach line [lrange [split [string trim [measure::read_text [file join $folder spec values.csv]]] \n] 1 end] {
    set fields [csv_fields $line]
    if {[llength $fields] < 4} {
        error "garbled line in values.csv: $line"
    }
    lassign $fields row where value unit netlist
    dict lappend values $row [list $where $value $netlist]
}
# The configured netlist is the extracted core where the configuration names a layout.
set first_line [lindex [split [measure::read_text [file join $folder netlists sylvect_core.spice]] \n] 0]
set configured [expr {[string match "*extracted*" $first_line] ? "extracted" : "schematic"}]
proc view {netlist row} {
    if {$netlist eq "configured"} {
        set netlist $::configured
    }
    if {$row eq "model_f0"} {
        return "model against $netlist"
    }

    # The loop's rows: its blocks are schematics, and its logic runs as RTL
    switch -- $row {
        stimulus_ratio - detector_balance - idle_vdd - idle_no_dvdd - idle_clock_stopped - ready_supply_threshold -
        idle_clock_stopped_code {
            return "loop schematic"
        }
        logic_failures - logic_lock_error {
            return "RTL"
        }
    }
    return $netlist
}

set text "Written by doc/characteristics.tcl from $run. Min and max are over the corners and samples of\n"
append text "each row, typ is the tt figure (none for a row of mismatch samples), and the view is the netlist that
was simulated.\n\n"
append text "| Row | Limit | Min | Typ | Max | Unit | Worst at | View | Status |\n|---|---|---|---|---|---|---|---|---|\n"
# Row names by their about text, from the configuration and the limits it includes
set row_of {}
foreach config {signoff/sylvect.limits.toml signoff/sylvect.toml} {
    set name ""
    foreach line [split [measure::read_text $config] \n] {
        if {[string match {\[*} [string trim $line]]} {set name ""}
        regexp {^name = "(.*)"$} $line -> name
        if {$name ne "" && [regexp {^about = "(.*)"$} $line -> about]} {
            dict set row_of $about $name
        }
    }
}
foreach line [split [measure::read_text [file join $folder spec table.md]] \n] {
    if {![string match "| *" $line] || [string match "| Row *" $line] || [string match "|---*" $line]} continue
    # A pipe inside a cell stands escaped as \| in table.md
    set cells [lmap cell [lrange [split [string map {\\| \x01} $line] |] 1 end-1] {
        string map {\x01 |} [string trim $cell]
    }]
    lassign $cells about limit worst unit where least greatest status
    if {![dict exists $row_of $about]} {
        error "table.md row '$about' is not a row of the configuration"
    }
    set row [dict get $row_of $about]
    set typ ""
    set view ""
    if {[dict exists $values $row]} {
        foreach entry [dict get $values $row] {
            lassign $entry place value netlist
            if {$place eq "tt"} {set typ [format %.5g $value]}
            set view [view $netlist $row]
        }
    }
    append text "| [string map {| \\|} $about] | $limit | $least | $typ | $greatest | $unit | $where | $view | $status |\n"
}

# F0 FOR EVERY CODE
append text "\n### f0 for every code\n\nBP f0 in MHz from the tune bench of the same run, extracted.\n\n"
append text "| Code | [join $corners { | }] |\n|---[string repeat |--- [llength $corners]]|\n"
set table {}
foreach corner $corners {
    foreach row [measure::read_table [file join $folder spec tune $corner f0.txt] 3] {
        dict set table [expr {int([lindex $row 0])}] $corner [format %.4f [expr {[lindex $row 1] / 1e6}]]
    }
}
for {set code 0} {$code < 16} {incr code} {
    append text "| $code |"
    foreach corner $corners {
        append text " [dict get $table $code $corner] |"
    }
    append text "\n"
}

# MODEL PARAMETERS
set characteristics $text
set text "Written by doc/characteristics.tcl from $run, fitted by its model bench (bench/model.tcl) at each\ncorner.\n\n"
set names {}
foreach corner $corners {
    dict for {name value} [log_figures [file join $folder spec model $corner command.log]] {
        dict set model $name $corner $value
        if {$name ni $names} {lappend names $name}
    }
}
append text "| Parameter | [join $corners { | }] |\n|---[string repeat |--- [llength $corners]]|\n"
foreach name $names {
    if {[regexp {^f0_code\d+_(model|transistor)_mhz$} $name]} continue
    append text "| $name |"
    foreach corner $corners {
        append text " [expr {[dict exists $model $name $corner] ? [format %.5g [dict get $model $name $corner]] : "-"}] |"
    }
    append text "\n"
}

set parameters $text

# POWER-DOWN AND START-UP
proc code_pair {figures template format} {
    set pair {}
    foreach code {0 15} {
        set name [string map [list CODE $code] $template]
        if {![dict exists $figures $name]} {
            error "no figure $name"
        }
        lappend pair [format $format [dict get $figures $name]]
    }
    return [join $pair " / "]
}
set text "Written by doc/characteristics.tcl from $run, extracted. Each cell gives code 0 / code 15.\n\n"
append text "| Corner | VDD current off (uA) | AG current off (uA) | Z - AG off (mV) | Wake-up to 1 mV (us) | HOLD falls (us) |"
append text " Wake-up, tone at f0 (us) | Start-up to 1 mV (us) | Start-up, tone at f0 (us) |\n"
append text "|---|---|---|---|---|---|---|---|---|\n"
foreach corner $corners {
    set off [log_figures [file join $folder spec power_down $corner run.log]]
    set ramp [log_figures [file join $folder spec startup $corner run.log]]
    set tone [log_figures [file join $folder spec wake_response $corner run.log]]
    append text "| $corner | [code_pair $off vdd_off_codeCODE_ua %.3f] | [code_pair $off ag_off_codeCODE_ua %.3f]"
    append text " | [code_pair $off z_off_codeCODE_mv %+.2f] | [code_pair $off wake_codeCODE_us %.2f]"
    append text " | [code_pair $off hold_codeCODE_us %.1f] | [code_pair $tone back_codeCODE_iref_us %.2f]"
    append text " | [code_pair $ramp settle_codeCODE_us %.2f] | [code_pair $tone back_codeCODE_supply_us %.2f] |\n"
}
set power_down $text

# SPLICE INTO THE DATASHEET
# Each block replaces the lines between its two marker comments.
proc splice {text name block} {
    set begin "<!-- begin $name, written by doc/characteristics.tcl -->"
    set end "<!-- end $name -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "the datasheet has no $name markers"
    }
    return "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n$block\n[string range $text $last end]"
}
set text [measure::read_text $datasheet]
set text [splice $text characteristics $characteristics]
set text [splice $text "model parameters" $parameters]
set text [splice $text "power-down" $power_down]
set stream [open $datasheet w]
puts -nonewline $stream $text
close $stream
