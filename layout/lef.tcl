# Run as: GDS=build/gds/sylvect.gds CELL=sylvect LEF=build/lef/sylvect.lef \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/lef.tcl </dev/null

# PIN DIRECTIONS
# Ports not listed here are written INOUT.
array set direction {
    VDD inout  VSS inout  AG inout
    IREF input  D3 input  D2 input  D1 input  D0 input
    VIN input  IIN input  Z output
    Y input  X output  ZSENSE input
}
array set use {VDD power VSS ground}

# Every routing layer is obstructed, TopMetal2 included.
set obstructions {obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7}

proc fail {message} {
    puts stderr "lef.tcl: $message"
    exit 1
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc write_lef {gds cell lef} {
    global direction use obstructions

    # READ
    if {![file readable $gds]} {
        fail "cannot read $gds"
    }
    drc off
    gds readonly true
    gds maskhints yes
    gds read $gds
    if {[cellname list exists $cell] == 0} {
        fail "no cell $cell in $gds"
    }
    load $cell
    select top cell
    set extent [box values]
    select clear

    # EXTENT
    # Magic keeps no shape for layers it does not model (the thick-oxide box, for one), which can reach
    # past its own bounding box. Their mask hints and any drawn boundary widen the macro to the GDS extent.
    lassign $extent left bottom right top
    set hints [list]
    foreach key [property] {
        if {[string match MASKHINTS_* [lindex $key 0]]} {
            lappend hints {*}[concat {*}[lrange $key 1 end]]
        }
    }
    set boundary [concat {*}[property FIXED_BBOX]]
    if {[llength $boundary] == 4} {
        lappend hints {*}$boundary
    }
    foreach {x1 y1 x2 y2} $hints {
        set left [expr {min($left, $x1, $x2)}]
        set right [expr {max($right, $x1, $x2)}]
        set bottom [expr {min($bottom, $y1, $y2)}]
        set top [expr {max($top, $y1, $y2)}]
    }
    if {$right <= $left || $top <= $bottom} {
        fail "cell $cell is empty"
    }
    property FIXED_BBOX "$left $bottom $right $top"

    # OBSTRUCTIONS
    # With -hide Magic obstructs each routing layer over the extent of what is drawn on it, and a layer
    # with nothing drawn not at all. A speck of obstruction in two opposite corners on every layer
    # makes that extent the whole macro. The obstruction types are locked in the kit's technology.
    set speck 0.005
    foreach type $obstructions {
        tech unlock $type
        foreach {x y} [list $left $bottom [expr {$right - $speck}] [expr {$top - $speck}]] {
            box values $x $y [expr {$x + $speck}] [expr {$y + $speck}]
            paint $type
        }
    }

    # PINS
    box values $left $bottom $right $top
    set index [port first]
    if {$index eq "" || $index < 0} {
        fail "cell $cell has no pins in its own labels"
    }
    set names [list]
    while {$index >= 0} {
        set name [port $index name]
        if {[lsearch -exact $names $name] < 0} {
            lappend names $name
        }
        if {[info exists direction($name)]} {
            port $index class $direction($name)
        } else {
            port $index class inout
        }
        if {[info exists use($name)]} {
            port $index use $use($name)
        } else {
            port $index use signal
        }
        set index [port $index next]
    }

    # WRITE
    # Magic writes into the working folder when it cannot open the path given, so it is run from the
    # output folder to keep a failed write from leaving a LEF elsewhere.
    set folder [file dirname [file normalize $lef]]
    file mkdir $folder
    file delete -force $lef
    set lef [file join $folder [file tail $lef]]
    set here [pwd]
    cd $folder
    select clear
    lef write [file tail $lef] -hide
    cd $here
    if {![file exists $lef]} {
        fail "Magic wrote no $lef"
    }
    set handle [open $lef]
    set text [read $handle]
    close $handle
    if {![regexp "MACRO $cell\n" $text] || ![regexp "\nEND $cell\n" $text]} {
        file delete -force $lef
        fail "$lef holds no whole macro $cell"
    }
    set written [regexp -all {\n  PIN } $text]
    if {$written != [llength $names]} {
        file delete -force $lef
        fail "$lef has $written pins, the cell's labels name [llength $names] ([join $names])"
    }
    puts "lef.tcl: $lef, macro $cell, [format %.3f [expr {$right - $left}]] by [format %.3f [expr {$top - $bottom}]] um, pins [join $names]"
}

# Magic prints most command errors and goes on, and an uncaught Tcl error leaves it at its prompt, so
# each step above checks its own result and any error ends Magic with exit status 1.
if {[catch {write_lef [setting GDS] [setting CELL] [setting LEF]} message]} {
    fail $message
}
exit 0
