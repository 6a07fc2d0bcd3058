source [file join [file dirname [info script]] post measure.tcl]

# The figures that the testbench prints, in the order it prints them
set expected {
    lock_error_0 lock_error_1 lock_error_2up lock_worst_pct lock_cycles logic_cases logic_failures
}

measure::main {
    if {[info exists env(SIGNOFF_DIR)]} {
        set run $env(SIGNOFF_DIR)
    } else {
        set run [file join build fll_logic]
    }
    file mkdir $run
    set image [file join $run fll_tb.vvp]
    set log [file join $run fll_tb.log]

    # BUILD
    # One lock at the product's windows takes about 56k cycles, and Icarus runs about 100k cycles/s
    # with the testbench, so the sweep draws one seed at each target to stay within a minute.
    set sources [concat [lsort [glob rtl/*.sv]] tests/fll_tb.sv]
    if {[catch {exec iverilog -g2012 -s fll_tb -Pfll_tb.SEEDS=1 -o $image {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }

    # RUN
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "vvp failed: $message"
    }
    set text [measure::read_text $log]
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line] || [string match "protocol error*" $line]
            || [string match "unknown output*" $line]} {
            puts stderr $line
        }
    }

    # FIGURES
    if {![regexp -line {^logic_failures = } $text]} {
        error "the testbench printed no summary (logic_failures) in $log"
    }
    foreach name $expected {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![measure::finite $value]} {
            error "no readable $name in $log"
        }
        measure::figure $name $value
    }
}
