source [file join [file dirname [info script]] fit.tcl]

namespace eval extract {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable osdi [file join $root build model sylvect_vcii.osdi]
    variable delta 1.5e-6             ;# near the Y current swing of the THD rows
    variable band {1e6 2e6}           ;# about the tuning range
    variable fit_frequency 1.5e6      ;# X capacitance
    variable rload 20e3
    variable cload 2e-12
}

proc extract::read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc extract::write_text {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# A deck of the project with the given lines after its title and $ROOT and the map applied,
# written into folder.
proc extract::deck {source folder head {map {}}} {
    variable root
    set lines [split [extract::read_text [file join $root $source]] \n]
    set text "[lindex $lines 0]\n[join $head \n]\n"
    append text [string map [list {$ROOT} $root {*}$map] [join [lrange $lines 1 end] \n]]
    file mkdir $folder
    set path [file join $folder [file tail $source]]
    extract::write_text $path $text
    return $path
}

proc extract::ngspice {path} {
    set log [file rootname $path].log
    set folder [file dirname $path]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b -o '[file tail $log]' '[file tail $path]'"} message]} {
        if {[file exists $log]} {puts stderr [extract::read_text $log]}
        error "ngspice [file tail $path] failed: $message"
    }
    set text [extract::read_text $log]
    if {[regexp -line {^.*(?:[Ee]rror|singular|[Tt]imestep too small|no such).*$} $text line]} {
        error "ngspice [file tail $path]: $line"
    }
    return $text
}

# Lines that put the transistor core or the fitted model into a deck.
proc extract::transistor_head {} {
    return [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
}

proc extract::model_head {card} {
    variable osdi
    return [list ".control" "pre_osdi $osdi" ".endc" ".include $::env(SIGNOFF_HEADER)" ".include $card"]
}

# PORTS AND FIT
proc extract::fit_core {run} {
    variable osdi
    variable delta
    variable band
    variable fit_frequency
    variable rload
    variable cload
    if {![file exists $osdi]} {
        error "$osdi is missing: run make model"
    }
    set ports [file join $run ports]
    extract::ngspice [extract::deck bench/model/ports.sp $ports [extract::transistor_head] [list DELTA $delta]]

    set parameters {}
    for {set code 0} {$code < 16} {incr code} {
        set rows [measure::read_table [file join $ports y_ac$code.txt] 5]
        lassign [fit::y_port $rows {*}$band] ry fy cy
        set law [measure::read_table [file join $ports y_dc$code.txt] 3]
        if {[llength $law] != 3} {
            error "y_dc$code.txt holds [llength $law] points, not 3"
        }
        lassign [lsort -real -index 0 $law] minus zero plus
        set ib [fit::bias_current [lindex $minus 1] [lindex $zero 1] [lindex $plus 1] $delta]
        lappend parameters ry$code $ry fy$code $fy cy$code $cy ib$code $ib
        measure::figure ry_code${code}_kohm [expr {$ry / 1e3}]
        measure::figure fy_code${code}_mhz [expr {$fy / 1e6}]
        measure::figure cy_code${code}_pf [expr {$cy * 1e12}]
        measure::figure ib_code${code}_ua [expr {$ib * 1e6}]
        if {$code == 8} {
            lassign [fit::beta $rows $ry {*}$band] beta fbeta
            set iref_v [lindex $zero 2]
        }
    }
    set xrows [measure::read_table [file join $ports x_ac.txt] 5]
    lassign [fit::x_port $xrows $fit_frequency] rx cx
    lassign [fit::alpha $xrows] alpha falpha qalpha
    lassign [lindex [measure::read_table [file join $ports z_ac.txt] 3] 0] zf zr zi
    set rz [fit::output_resistance $zr $zi $zf $rload $cload]
    # alpha was read at the load, so the source behind rz is that much larger
    set alpha [expr {$alpha * ($rload + $rz) / $rload}]
    set riref [expr {$iref_v / (10e-6 * ($::env(SIGNOFF_TEMP) + 273.15) / 300.15)}]
    lappend parameters beta $beta fbeta $fbeta rx $rx cx $cx alpha $alpha falpha $falpha qalpha $qalpha rz $rz riref $riref
    measure::figure beta $beta
    measure::figure fbeta_mhz [expr {$fbeta / 1e6}]
    measure::figure rx_mohm [expr {$rx / 1e6}]
    measure::figure cx_pf [expr {$cx * 1e12}]
    measure::figure alpha $alpha
    measure::figure falpha_mhz [expr {$falpha / 1e6}]
    measure::figure qalpha $qalpha
    measure::figure rz_ohm $rz
    measure::figure riref_kohm [expr {$riref / 1e3}]

    set card ".model vcii_fit sylvect_vcii"
    foreach {name value} $parameters {
        append card "\n+ $name=[format %.6g $value]"
    }
    set path [file join $run vcii.spice]
    extract::write_text $path ".subckt sylvect_core VDD VSS AG IREF D3 D2 D1 D0 Y X Z ZSENSE
Nvcii VDD VSS AG IREF D3 D2 D1 D0 Y X Z vcii_fit
.ends sylvect_core
$card
"
    return $path
}
