source [file join [file dirname [info script]] post measure.tcl]

# NETS
# The macro's inner nets carry the names of its flattened hierarchy (sylvect, Xfilter, Xcore).
set nets {
    y_ff        sylvect       IIN
    x_ff        sylvect       xfilter_x
    n2_ff       sylvect       xfilter_xcore_n2
    z_ff        sylvect       Z
    vin_ff      sylvect       VIN
    agi_ff      sylvect       xfilter_agi
    core_y_ff   sylvect_core  Y
    core_x_ff   sylvect_core  X
    core_n2_ff  sylvect_core  n2
    core_z_ff   sylvect_core  Z
}

# Every row is read before the bench fails, so that a cell missing from the netlist does not hide the
# figures of the other. A net with no capacitor at all is refused, because that is a schematic netlist
# or an extraction without wiring capacitance.
measure::main {
    set unread {}
    foreach {figure cell net} $nets {
        if {[catch {measure::net_capacitance $env(SIGNOFF_NETLIST) $cell $net} farads]} {
            puts stderr "$figure: $farads"
            lappend unread $figure
        } elseif {$farads <= 0} {
            puts stderr "$figure: no wiring capacitance on $net of $cell"
            lappend unread $figure
        } else {
            set femtofarads($figure) [expr {$farads * 1e15}]
            measure::figure $figure $femtofarads($figure)
        }
    }
    if {[llength $unread]} {
        error "[llength $unread] of [expr {[llength $nets] / 3}] nets not read: [join $unread]"
    }

    # WIRING ADDED BY THE MACRO
    foreach net {y x n2 z} {
        measure::figure ${net}_added_ff [expr {$femtofarads(${net}_ff) - $femtofarads(core_${net}_ff)}]
    }
}
