# The groups are matched by subcircuit and instance name, so this bench needs the schematic netlist
# (signoff sim --schematic). Group "all" keeps mismatch on everywhere.

set groups {
    all            {*}
    mref           {sylvect_bias/XMREF}
    mdac           {sylvect_bias/XMDAC}
    pref           {sylvect_dac/XPREF*}
    pcopy          {sylvect_dac/XPCOPY* sylvect_dac/XPSHIFT}
    nref           {sylvect_dac/XNREF*}
    y_array        {sylvect_dac_arrays/XY_*}
    n1_array       {sylvect_dac_arrays/XN1_*}
    n2_array       {sylvect_dac_arrays/XN2_*}
    x_array        {sylvect_dac_arrays/XX_*}
    current_buffer {sylvect_current_buffer/*}
    voltage_buffer {sylvect_voltage_buffer/*}
    passives       {sylvect_filter/*}
    rest           {sylvect_bias/XMVBP sylvect_bias/XMPBP sylvect_dac/XINV* sylvect_dac/XDRV* sylvect_dac/X?SHORT sylvect_power_down/*}
}

proc read_text {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# The netlist with mm_ok=0 on every kit device whose subcircuit/instance matches none of the patterns.
proc only {text patterns} {
    set subckt ""
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [regsub {;.*} $line ""]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set subckt [string tolower [lindex $words 1]]
        } elseif {$first eq ".include"} {
            continue
        } elseif {[string match x* $first] && [regexp -nocase {\s(sg13_hv_[np]mos|cap_cmim|rppd)(\s|$)} $line]} {
            set on 0
            foreach pattern $patterns {
                if {[string match -nocase $pattern $subckt/$first]} {set on 1}
            }
            if {!$on} {set line "[join $words] mm_ok=0"}
        }
        lappend lines $line
    }
    return [join $lines \n]
}

set cells [read_text $env(SIGNOFF_NETLIST)]
set filter [read_text [file join [pwd] circuit filter.spice]]
set root [pwd]
cd $env(SIGNOFF_DIR)
foreach {group patterns} $groups {
    set deck "sensitivity $group\n.include $env(SIGNOFF_HEADER)\n[only $cells $patterns]\n[only $filter $patterns]
.include $root/bench/fixture.spice
Xdut vdd 0 ag iref d3 d2 d1 d0 vin iin z sylvect
.control
save z
"
    foreach code {0 15} {
        append deck "alterparam code = $code
alterparam vin_ac = 1
reset
ac dec 100 300k 10meg
let slope = deriv(vdb(z))
meas ac f0 when slope=0
let f0_mhz = f0/1e6
echo \"f0_code${code}_${group}_mhz = \$&f0_mhz\"
"
    }
    append deck ".endc\n.end\n"
    set stream [open $group.sp w]
    puts $stream $deck
    close $stream
    if {[catch {exec ngspice -b $group.sp 2>@1} log] && ![regexp {f0_code15_} $log]} {
        puts stderr $log
        exit 1
    }
    set found [regexp -all -inline -line "^f0_code(?:0|15)_${group}_mhz = \\S+" $log]
    if {[llength $found] != 2 || [regexp -nocase {error|nan} $found]} {
        puts stderr "group $group: $log"
        exit 1
    }
    puts [join $found \n]
}
