#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench post measure.tcl]
set cases [file join $root tests cases]

set passed 0
set failed 0

proc check {name script} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc expect_near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "got $value, expected $expected within $tolerance"
    }
}

proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error raised"
    }
    if {![string match $pattern $message]} {
        error "wrong error: $message"
    }
}

foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    source $file
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
