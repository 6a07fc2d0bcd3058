#!/usr/bin/env tclsh

# UNIT AND SWITCH SIZES
set nunit "w=4u l=20u"         ;# lambda 0.3 %/V at AG, sigma(I) 0.6 %, 3 fF of drain on Y
set punit "w=20u l=4u ng=2"    ;# weak inversion for node-1 headroom, sigma(I) 0.7 %
set always_on 11
set bits {0 1 2 3}

# Switch width follows the group weight, so every group drops the same few millivolts
# and its units sit at the drain voltage of the always-on units.
proc nswitch {weight} { return "w=[format %g [expr {0.5 * $weight}]]u l=0.5u" }
proc pswitch {weight} { return "w=[format %g [expr {1.0 * $weight}]]u l=0.5u" }

proc unit_array {name kind out fixed} {
    global nunit punit bits
    if {$kind eq "n"} {
        set model sg13_hv_nmos
        set size $nunit
        set rail VSS
        set gate NGATE
    } else {
        set model sg13_hv_pmos
        set size $punit
        set rail VDD
        set gate PGATE
    }
    set lines {}
    for {set i 0} {$i < $fixed} {incr i} {
        lappend lines "X${name}_A$i $out $gate $rail $rail $model $size"
    }
    foreach bit $bits {
        set weight [expr {1 << $bit}]
        set group ${name}_G$bit
        for {set i 0} {$i < $weight} {incr i} {
            lappend lines "X${name}_B${bit}_$i $group $gate $rail $rail $model $size"
        }
        if {$kind eq "n"} {
            lappend lines "X${name}_S$bit $out SN$bit $group $rail $model [nswitch $weight]"
        } else {
            lappend lines "X${name}_S$bit $out SP$bit $group $rail $model [pswitch $weight]"
        }
    }
    return $lines
}

proc sink {name out count} {
    global nunit
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "X${name}_A$i $out NGATE VSS VSS sg13_hv_nmos $nunit"
    }
    return $lines
}

# NETLIST
set out [open [file join [file dirname [info script]] dac_arrays.spice] w]
puts $out "* Typed out by dac_arrays.tcl. Edit the script, not this file."
puts $out ".subckt sylvect_dac_arrays VDD VSS NGATE PGATE Y N1 N2 X SN0 SN1 SN2 SN3 SP0 SP1 SP2 SP3"
puts $out ""
puts $out "* Y SINK"
puts $out [join [unit_array Y n Y $always_on] "\n"]
puts $out ""
puts $out "* NODE 1"
puts $out [join [unit_array N1 p N1 $always_on] "\n"]
puts $out ""
puts $out "* NODE 2"
puts $out [join [unit_array N2 p N2 0] "\n"]
puts $out ""
puts $out "* X SINK"
puts $out [join [sink X X $always_on] "\n"]
puts $out ".ends"
close $out
