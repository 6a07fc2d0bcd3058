proc femtofarads {file subcircuit net} {
    return [expr {[measure::net_capacitance [file join $::cases $file] $subcircuit $net] * 1e15}]
}

# The parasitics bench on a netlist, as its exit status and its figures
proc run_parasitics {netlist} {
    set saved [array get ::env SIGNOFF_NETLIST]
    set ::env(SIGNOFF_NETLIST) [file join $::cases $netlist]
    set status [catch {exec [info nameofexecutable] [file join $::root bench parasitics.tcl] 2>@1} output]
    unset ::env(SIGNOFF_NETLIST)
    array set ::env $saved
    set figures {}
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return [list $status $figures $output]
}

# KNOWN ANSWERS
check parasitics_known_sum {
    expect_near [femtofarads parasitics_known.spice core Y] 409.8309 1e-6
}

check parasitics_other_terminal_order {
    expect_near [femtofarads parasitics_known.spice core n2] 12.5 1e-9
    expect_near [femtofarads parasitics_known.spice core x] 257.0 1e-9
}

check parasitics_named_subcircuit_only {
    expect_near [femtofarads parasitics_known.spice OTHER y] 1100.0 1e-9
    expect_near [femtofarads parasitics_known.spice other X] 1000.0 1e-9
}

check parasitics_every_suffix_reads_1p5_pf {
    foreach net {A B C D E F G H} {
        expect_near [femtofarads parasitics_suffixes.spice scales $net] 1500.0 1e-9
    }
}

check parasitics_ground_and_inner_nets {
    expect_near [femtofarads parasitics_known.spice core vss] 41.8309 1e-6
    expect_near [femtofarads parasitics_known.spice core n1] 3.0 1e-9
}

# FAILURES
check parasitics_net_of_other_subcircuit_fails {
    expect_error {femtofarads parasitics_known.spice core W} "net w is on no element*"
}

check parasitics_missing_subcircuit_fails {
    expect_error {femtofarads parasitics_known.spice sylvect Y} "no subcircuit sylvect*"
}

check parasitics_missing_file_fails {
    expect_error {femtofarads parasitics_no_such_file.spice core Y} "missing input*"
}

check parasitics_garbled_value_fails {
    expect_error {femtofarads parasitics_garbled.spice core Y} "unreadable capacitor value*"
}

check parasitics_bad_suffix_fails {
    expect_error {measure::spice_value 1.5x} "*not a SPICE value"
    expect_error {measure::spice_value 1.5.2p} "*not a SPICE value"
}

# BENCH
check parasitics_bench_both_cells {
    lassign [run_parasitics parasitics_cells.spice] status figures output
    if {$status} {
        error "bench failed: $output"
    }
    set expected {
        y_ff 450 x_ff 550 n2_ff 170 z_ff 104 vin_ff 2000 agi_ff 1200
        core_y_ff 460 core_x_ff 570 core_n2_ff 173 core_z_ff 106
        y_added_ff -10 x_added_ff -20 n2_added_ff -3 z_added_ff -2
    }
    if {[dict size $figures] != [dict size $expected]} {
        error "printed [dict keys $figures]"
    }
    dict for {name value} $expected {
        expect_near [dict get $figures $name] $value 1e-9
    }
}

check parasitics_bench_fails_without_macro {
    lassign [run_parasitics parasitics_core.spice] status figures output
    if {!$status} {
        error "bench passed without the macro"
    }
    if {![string match "*6 of 10 nets not read: y_ff x_ff n2_ff z_ff vin_ff agi_ff*" $output]} {
        error "wrong message: $output"
    }
    if {[lsort [dict keys $figures]] ne {core_n2_ff core_x_ff core_y_ff core_z_ff}} {
        error "printed [dict keys $figures]"
    }
    expect_near [dict get $figures core_y_ff] 460 1e-9
}

check parasitics_bench_refuses_schematic {
    lassign [run_parasitics parasitics_schematic.spice] status figures output
    if {!$status || ![string match "*core_y_ff: no wiring capacitance on Y of sylvect_core*" $output]} {
        error "schematic netlist not refused: $output"
    }
}
