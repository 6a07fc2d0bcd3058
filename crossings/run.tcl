lassign $argv corner bench
if {$corner eq "" || $bench eq ""} {
    puts stderr "usage: tclsh crossings/run.tcl CORNER BENCH"
    exit 2
}
set folder build/crossings/$corner
file mkdir $folder
file delete $folder/$bench.txt $folder/$bench.failed

# ONE BENCH AT ONE CROSSING
set failed [catch {
    exec signoff sim crossings/sylvect_crossings.toml $bench --corner $corner --out $folder/$bench \
        >& $folder/$bench.log
}]

# PRINTED FIGURES
# The console line of signoff sim is cut short, so the figures are taken from the deck's and the
# post script's own logs, in the "name = number" form that signoff reads.
set figures {}
foreach log {run.log post.log} {
    set path $folder/$bench/spec/$bench/$corner/$log
    if {![file readable $path]} {
        continue
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            lappend figures "$name = $value"
        }
    }
    close $handle
}

if {$failed || ![llength $figures]} {
    set handle [open $folder/$bench.log]
    set message [string trim [lindex [split [read $handle] \n] 0]]
    close $handle
    set handle [open $folder/$bench.failed w]
    puts $handle $message
    close $handle
    puts stderr "$bench at $corner failed: $message"
    exit 1
}

set handle [open $folder/$bench.txt w]
puts $handle [join $figures \n]
close $handle
puts "$bench at $corner: [llength $figures] figures"
