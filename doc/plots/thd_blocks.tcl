proc fail {message} {
    puts stderr "thd_blocks: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh thd_blocks.tcl THD_TABLE OUT_DIR"
}
lassign $argv table out
if {![file readable $table]} {
    fail "$table is missing, so thd_sweep.png cannot be made"
}

set handle [open $table]
set lines [split [read $handle] \n]
close $handle

# ROWS OF CORNER, CODE, KIND, INPUT, THD
set number 0
foreach line $lines {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 5} {
        fail "$table line $number has [llength $fields] fields, not 5: $line"
    }
    lassign $fields corner code kind input thd
    if {![regexp {^[a-z_]+$} $corner]} {
        fail "$table line $number: corner '$corner' is not a corner name"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        fail "$table line $number: code '$code' is not 0 to 15"
    }
    if {$kind ni {bp lp}} {
        fail "$table line $number: kind '$kind' is neither bp nor lp"
    }
    foreach value [list $input $thd] {
        if {![string is double -strict $value]} {
            fail "$table line $number: '$value' is not a number"
        }
    }
    lappend groups($kind) [list $corner $code]
    lappend points($kind,$corner,$code) [list $input $thd]
}

# ONE BLOCK A CORNER AND CODE
# thd_groups.gp names the blocks in order as corner/code, for the plot to pick colour and dash.
foreach kind {bp lp} {
    if {![info exists groups($kind)]} {
        fail "$table has no $kind rows"
    }
}
file mkdir $out
set names [open [file join $out thd_groups.gp] w]
foreach kind {bp lp} {
    set handle [open [file join $out thd_$kind.txt] w]
    set order {}
    foreach group [lsort -index 1 -integer [lsort -index 0 [lsort -unique $groups($kind)]]] {
        lassign $group corner code
        lappend order $corner/$code
        puts $handle "# $corner, code $code"
        foreach point [lsort -real -index 0 $points($kind,$corner,$code)] {
            puts $handle [join $point " "]
        }
        puts $handle "\n"
    }
    close $handle
    puts $names "${kind}_groups = \"$order\""
}
close $names
