source [file join $root model fit.tcl]

# Rows of a Y port with the fitted form: G0 / (1 + j f/fy) + j w Cy, and Ix/vy = beta0 / (1 + j f/fbeta) / ry.
proc y_rows {ry fy cy beta fbeta} {
    set pi [expr {acos(-1.0)}]
    set rows {}
    foreach f {1e5 5e5 1e6 1.5e6 2e6 4e6} {
        lassign [fit::divide [expr {1.0 / $ry}] 0.0 1.0 [expr {$f / $fy}]] gr gi
        set gi [expr {$gi + 2 * $pi * $f * $cy}]
        lassign [fit::divide 1.0 0.0 $gr $gi] zr zi
        lassign [fit::divide [expr {$beta / $ry}] 0.0 1.0 [expr {$f / $fbeta}]] tr ti
        set ixr [expr {$tr * $zr - $ti * $zi}]
        set ixi [expr {$tr * $zi + $ti * $zr}]
        lappend rows [list $f $zr $zi $ixr $ixi]
    }
    return $rows
}

check fit_pole_known_answer {
    set v1 [expr {2.0 / sqrt(1.0 + (1e6 / 1e7) ** 2)}]
    set v2 [expr {2.0 / sqrt(1.0 + (2e6 / 1e7) ** 2)}]
    lassign [fit::pole 1e6 $v1 2e6 $v2] v0 fp
    expect_near $v0 2.0 1e-9
    expect_near $fp 1e7 1e-2
}

check fit_pole_refuses_reversed_points {
    expect_error {fit::pole 2e6 1.0 1e6 0.9} "*not in order*"
}

check fit_pole_refuses_a_rise {
    expect_error {fit::pole 1e6 1.0 2e6 1.01} "*no fall*"
}

check fit_y_port_known_answer {
    set rows [y_rows 3300.0 2e7 2.5e-12 1.01 1.2e7]
    lassign [fit::y_port $rows 1e6 2e6] ry fy cy
    # the log-f interpolation between grid points costs a little accuracy
    expect_near [expr {$ry / 3300.0}] 1.0 2e-4
    expect_near [expr {$fy / 2e7}] 1.0 0.02
    expect_near [expr {$cy / 2.5e-12}] 1.0 0.02
}

check fit_beta_known_answer {
    set rows [y_rows 1500.0 2e7 3.5e-12 1.008 1.1e7]
    lassign [fit::beta $rows 1500.0 1e6 2e6] beta fbeta
    expect_near $beta 1.008 1e-4
    expect_near [expr {$fbeta / 1.1e7}] 1.0 0.02
}

check fit_bias_current_known_answer {
    set ib 8e-6
    set vs 0.028
    set offset 0.5e-3
    set delta 1.5e-6
    set vminus [expr {$offset - $vs * log(1.0 + $delta / $ib)}]
    set vplus [expr {$offset - $vs * log(1.0 - $delta / $ib)}]
    expect_near [expr {[fit::bias_current $vminus $offset $vplus $delta] / $ib}] 1.0 1e-9
}

check fit_bias_current_refuses_a_straight_line {
    expect_error {fit::bias_current -1e-3 0.0 1e-3 1e-6} "*outside the exponential law*"
}

check fit_bias_current_refuses_a_falling_port {
    expect_error {fit::bias_current 1e-3 0.0 -1e-3 1e-6} "*does not rise*"
}

check fit_alpha_known_answer {
    set rows {}
    for {set point 0} {$point <= 60} {incr point} {
        set f [expr {1e5 * pow(10, $point / 20.0)}]
        set x [expr {$f / 1.4e7}]
        lassign [fit::divide 1.0 0.0 [expr {1.0 - $x * $x}] [expr {$x / 0.8}]] re im
        lappend rows [list $f 0.0 0.0 $re $im]
    }
    lassign [fit::alpha $rows] alpha falpha q
    expect_near $alpha 1.0 1e-4
    expect_near [expr {$falpha / 1.4e7}] 1.0 0.01
    expect_near [expr {$q / 0.8}] 1.0 0.02
}

check fit_alpha_refuses_a_flat_response {
    expect_error {fit::alpha {{1e5 0 0 1.0 0.0} {1e6 0 0 1.0 -0.01} {1e7 0 0 0.99 -0.1}}} "*never reaches*"
}

check fit_output_resistance_known_answer {
    set pi [expr {acos(-1.0)}]
    set y [list [expr {1.0 / 50.0 + 1.0 / 20e3}] [expr {2 * $pi * 1e5 * 2e-12}]]
    lassign [fit::divide 1.0 0.0 {*}$y] zr zi
    expect_near [fit::output_resistance $zr $zi 1e5 20e3 2e-12] 50.0 1e-6
}

proc expect_worst {model transistor worst code} {
    lassign [fit::worst_error $model $transistor] got_worst got_code
    expect_near $got_worst $worst 1e-9
    expect_near $got_code $code 0
}

check fit_worst_error_first_code {
    expect_worst {0 1.17e6 1 1.25e6 2 1.30e6} {0 1.20e6 1 1.25e6 2 1.30e6} 2.5 0
}

check fit_worst_error_last_code {
    expect_worst {0 1.20e6 1 1.25e6 2 1.339e6} {0 1.20e6 1 1.25e6 2 1.30e6} 3.0 2
}

check fit_worst_error_codes_in_either_order {
    expect_worst {0 1.20e6 1 1.2e6 2 1.30e6} {2 1.30e6 0 1.20e6 1 1.25e6} 4.0 1
}

check fit_worst_error_refuses_a_missing_code {
    expect_error {fit::worst_error {0 1.2e6 3 1.3e6} {0 1.2e6 1 1.25e6}} "*no transistor f0*"
}

check fit_worst_error_refuses_unequal_lists {
    expect_error {fit::worst_error {0 1.2e6} {0 1.2e6 1 1.25e6}} "*different numbers*"
}

check port_table_refuses_a_short_row {
    expect_error {measure::read_table [file join $cases model_port_garbled.txt] 5} "garbled line*"
}

check port_table_refuses_nan {
    expect_error {measure::read_table [file join $cases model_port_nan.txt] 5} "garbled number*"
}

check figure_refuses_nan {
    expect_error {measure::figure f0_error_pct nan} "*not a finite number"
}
