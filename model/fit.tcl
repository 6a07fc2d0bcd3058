source [file join [file dirname [info script]] .. bench post measure.tcl]

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

# Linear interpolation in log f of one column, on rows sorted by frequency in column 0.
proc fit::at_frequency {rows column f} {
    set previous {}
    foreach row $rows {
        if {$previous ne {}} {
            set f1 [lindex $previous 0]
            set f2 [lindex $row 0]
            if {$f >= $f1 && $f <= $f2} {
                set share [expr {log($f / $f1) / log($f2 / $f1)}]
                set y1 [lindex $previous $column]
                set y2 [lindex $row $column]
                return [expr {$y1 + $share * ($y2 - $y1)}]
            }
        }
        set previous $row
    }
    error "$f Hz lies outside the sweep"
}

# COMPLEX HELPERS
proc fit::divide {ar ai br bi} {
    set d [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

proc fit::phase_deg {re im} {
    variable pi
    return [expr {atan2($im, $re) * 180.0 / $pi}]
}

# ONE POLE FROM TWO MAGNITUDES
# v = v0 / sqrt(1 + (f/fp)^2), read at f1 < f2. Returns v0 and fp.
proc fit::pole {f1 v1 f2 v2} {
    if {$f2 <= $f1} {
        error "pole points at $f1 and $f2 Hz are not in order"
    }
    if {$v2 >= $v1} {
        error "no fall from $f1 to $f2 Hz ($v1 to $v2), so no pole"
    }
    set fp [expr {sqrt(($v2 * $v2 * $f2 * $f2 - $v1 * $v1 * $f1 * $f1) / ($v1 * $v1 - $v2 * $v2))}]
    set v0 [expr {$v1 * sqrt(1.0 + ($f1 / $fp) ** 2)}]
    return [list $v0 $fp]
}

# Y PORT
# Rows: f, Zy (re, im), short-circuit X current per ampere into Y (re, im).
# The channel current of the common gate lags vy by one pole, so the Y admittance is
# G0 / (1 + j f/fy) + j w Cy. G0 and fy come from the conductance at f1 and f2 in the band,
# Cy from the susceptance at their geometric mean.
proc fit::admittance {rows f} {
    set zr [fit::at_frequency $rows 1 $f]
    set zi [fit::at_frequency $rows 2 $f]
    return [fit::divide 1.0 0.0 $zr $zi]
}

proc fit::y_port {rows f1 f2} {
    variable pi
    set g1 [lindex [fit::admittance $rows $f1] 0]
    set g2 [lindex [fit::admittance $rows $f2] 0]
    if {$g1 <= 0 || $g2 <= 0} {
        error "Y conductance is not positive in the band"
    }
    lassign [fit::pole $f1 [expr {sqrt($g1)}] $f2 [expr {sqrt($g2)}]] root fy
    set g0 [expr {$root * $root}]
    set f [expr {sqrt($f1 * $f2)}]
    set b [lindex [fit::admittance $rows $f] 1]
    set ratio [expr {$f / $fy}]
    set cy [expr {($b + $g0 * $ratio / (1.0 + $ratio * $ratio)) / (2 * $pi * $f)}]
    return [list [expr {1.0 / $g0}] $fy $cy]
}

# Beta and its one pole from the conveyed gain |Ix/vy| * ry at f1 and f2.
proc fit::beta {rows ry f1 f2} {
    set values {}
    foreach f [list $f1 $f2] {
        lassign [fit::divide [fit::at_frequency $rows 3 $f] [fit::at_frequency $rows 4 $f] \
                     [fit::at_frequency $rows 1 $f] [fit::at_frequency $rows 2 $f]] tr ti
        lappend values [expr {hypot($tr, $ti) * $ry}]
    }
    return [fit::pole $f1 [lindex $values 0] $f2 [lindex $values 1]]
}

# The common-gate law vy = -Vs ln(1 - Iy/Ib), read from vy at -delta, 0 and +delta.
# With d = delta/Ib, the sum over the difference is -ln(1 - d^2) / (2 atanh d), which rises with d,
# so d is found by bisection.
proc fit::bias_current {vminus vzero vplus delta} {
    set difference [expr {$vplus - $vminus}]
    set sum [expr {$vplus + $vminus - 2.0 * $vzero}]
    if {$difference <= 0} {
        error "Y voltage does not rise with the current into Y"
    }
    set ratio [expr {$sum / $difference}]
    if {$ratio <= 0 || $ratio >= 0.9} {
        error "Y law curvature ratio $ratio is outside the exponential law"
    }
    set low 1e-9
    set high [expr {1.0 - 1e-12}]
    for {set step 0} {$step < 200} {incr step} {
        set d [expr {($low + $high) / 2.0}]
        set value [expr {-log(1.0 - $d * $d) / log((1.0 + $d) / (1.0 - $d))}]
        if {$value < $ratio} {set low $d} else {set high $d}
    }
    return [expr {$delta / $d}]
}

# X AND Z
# Rows: f, X admittance (re, im), Z over X (re, im).
proc fit::x_port {rows f} {
    variable pi
    set first [lindex $rows 0]
    set gx [lindex $first 1]
    # rx is far above R2, so a conductance at the level of numerical noise reads as open
    set rx [expr {$gx > 1e-9 ? 1.0 / $gx : 1e9}]
    set cx [expr {[fit::at_frequency $rows 2 $f] / (2 * $pi * $f)}]
    return [list $rx $cx]
}

# Second-order closed loop: alpha0 at the first row, falpha where the phase reaches -90 deg,
# and Q as the magnitude there over alpha0.
proc fit::alpha {rows} {
    set first [lindex $rows 0]
    set alpha0 [expr {hypot([lindex $first 3], [lindex $first 4])}]
    set previous {}
    set unwrapped 0.0
    foreach row $rows {
        lassign $row f xr xi re im
        set phase [fit::phase_deg $re $im]
        if {$previous ne {}} {
            lassign $previous f1 phase1 magnitude1
            while {$phase > $phase1 + 180} {set phase [expr {$phase - 360}]}
            while {$phase < $phase1 - 180} {set phase [expr {$phase + 360}]}
        }
        set magnitude [expr {hypot($re, $im)}]
        if {$previous ne {} && $phase1 > -90 && $phase <= -90} {
            set share [expr {(-90 - $phase1) / ($phase - $phase1)}]
            set falpha [expr {$f1 * pow($f / $f1, $share)}]
            set q [expr {($magnitude1 + $share * ($magnitude - $magnitude1)) / $alpha0}]
            return [list $alpha0 $falpha $q]
        }
        set previous [list $f $phase $magnitude]
    }
    error "alpha never reaches -90 deg"
}

# Output resistance from Z at one frequency, with the load taken off.
proc fit::output_resistance {zr zi f rload cload} {
    variable pi
    lassign [fit::divide 1.0 0.0 $zr $zi] yr yi
    set yr [expr {$yr - 1.0 / $rload}]
    set yi [expr {$yi - 2 * $pi * $f * $cload}]
    return [expr {1.0 / hypot($yr, $yi)}]
}

# COMPARISON
# The largest |model - transistor| / transistor over codes, as a percentage, and its code.
# Each list holds code and f0 pairs, in any order.
proc fit::worst_error {model transistor} {
    foreach {code f0} $transistor {
        set reference($code) $f0
    }
    if {[llength $model] != [llength $transistor]} {
        error "the two filters give f0 for different numbers of codes"
    }
    set worst -1
    set worst_code {}
    foreach {code f0} $model {
        if {![info exists reference($code)]} {
            error "code $code has no transistor f0"
        }
        set error [expr {100.0 * abs($f0 - $reference($code)) / $reference($code)}]
        if {$error > $worst} {
            set worst $error
            set worst_code $code
        }
    }
    return [list $worst $worst_code]
}
