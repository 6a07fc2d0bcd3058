# PATHS FROM THE PROJECT ROOT
if (!exists("runs")) runs = "build/datasheet"
if (!exists("thd_table")) thd_table = "build/sweeps/thd.txt"
if (!exists("images")) images = "doc/img"

set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1.2 noenhanced
style = "set grid lc rgb '#d0d0d0'; set key box opaque samplen 2 spacing 1.1 width 2"
limit = "#c00000"
codes = "0 8 15"
corners = "tt slow_cold fast_hot slow_hot fast_cold"

# BP AND LP RESPONSES
# bp_lp_response.png: responses bench at tt
responses = runs . "/responses/spec/responses/tt/"
bp(i) = responses . "bp" . word(codes, i) . ".txt"
lp(i) = responses . "lp" . word(codes, i) . ".txt"
eval style
set output images . "/bp_lp_response.png"
set multiplot layout 2,1 title "BP (VIN to Z) and LP (IIN to Z) at tt, extracted macro"
set logscale x
set xrange [0.1:30]
set lmargin 10
set rmargin 17
set format x ""
set ylabel "dB (BP V/V, LP re 1 kOhm)"
set key outside right top
plot for [i=1:3] bp(i) using ($1/1e6):2 with lines lw 1.5 lc i title "BP code " . word(codes, i), \
     for [i=1:3] lp(i) using ($1/1e6):2 with lines lw 1.5 lc i dt 2 title "LP code " . word(codes, i)
set format x "%g"
set xlabel "frequency (MHz)"
set ylabel "phase (degrees)"
set ytics 180
unset key
plot for [i=1:3] bp(i) using ($1/1e6):3 with lines lw 1.5 lc i, \
     for [i=1:3] lp(i) using ($1/1e6):3 with lines lw 1.5 lc i dt 2
unset multiplot
reset

# F0 AGAINST CODE
# f0_code.png: tune bench at tt, slow_cold, fast_hot, slow_hot and fast_cold
tune = runs . "/tune/spec/tune/"
eval style
set output images . "/f0_code.png"
set title "BP f0 against code, extracted macro"
set xlabel "code"
set ylabel "f0 (MHz)"
set xrange [-0.5:15.5]
set xtics 1
set key left top
set arrow 1 from -0.5,1.45 to 15.5,1.45 nohead dt 2 lw 1.5 lc rgb limit back
set arrow 2 from -0.5,1.55 to 15.5,1.55 nohead dt 2 lw 1.5 lc rgb limit back
set label 1 "code 0 at most 1.45 MHz" at 15.3,1.45 right offset 0,-0.8 tc rgb limit front
set label 2 "code 15 at least 1.55 MHz" at 15.3,1.55 right offset 0,0.8 tc rgb limit front
plot for [corner in corners] tune . corner . "/f0.txt" using 1:($2/1e6) with linespoints \
        pt 7 ps 0.6 lw 1.5 title corner
reset

# START-UP
# startup.png: startup_wave bench at tt
startup = runs . "/startup_wave/spec/startup_wave/tt/startup.txt"
eval style
set output images . "/startup.png"
set multiplot layout 2,1 title "Start-up from a 10 us supply ramp at tt, code 15, extracted macro"
set xrange [0:110]
set lmargin 10
set format x ""
set ylabel "V"
set yrange [0:3.6]
set ytics 1
set key right center
plot startup using ($1*1e6):2 with lines lw 1.5 title "VDD", \
     "" using ($1*1e6):3 with lines lw 1.5 title "AG", \
     "" using ($1*1e6):4 with lines lw 1.5 title "Z"
set format x "%g"
set xlabel "time (us)"
set ylabel "Z less final (mV)"
set yrange [-5:5]
set ytics 2
set arrow 1 from graph 0,first 1 to graph 1,first 1 nohead dt 2 lw 1.5 lc rgb limit back
set arrow 2 from graph 0,first -1 to graph 1,first -1 nohead dt 2 lw 1.5 lc rgb limit back
unset key
plot startup using ($1*1e6):($5*1e3) with lines lw 1.5 lc 3
unset multiplot
reset

# THD AGAINST INPUT
# thd_sweep.png: THD sweeps in build/sweeps/thd.txt, at the corners and codes that the table holds
# Until the table exists this step stops the script with an error, after the other plots are made.
blocks = runs . "/thd"
message = system(sprintf("tclsh doc/plots/thd_blocks.tcl '%s' '%s' 2>&1", thd_table, blocks))
if (GPVAL_SYSTEM_ERRNO != 0) {
    print message
    exit status 1
}
load blocks . "/thd_groups.gp"
position(list, item) = sum [k=1:words(list)] (word(list, k) eq item ? k : 0)
group_corner(group) = group[1:strstrt(group, "/") - 1]
group_code(group) = group[strstrt(group, "/") + 1:]
corner_colour(group) = position(corners, group_corner(group))
code_dash(group) = position(codes, group_code(group)) > 0 ? position(codes, group_code(group)) : 4
eval style
set output images . "/thd_sweep.png"
set multiplot layout 1,2 title "THD against input amplitude, colour by corner and dash by code"
set ylabel "THD (%)"
set key left top
set title "BP, VIN to Z"
set xlabel "input (mVpp)"
set arrow 1 from graph 0,first 3 to graph 1,first 3 nohead dt 2 lw 1.5 lc rgb limit back
set arrow 2 from first 20,graph 0 to first 20,graph 1 nohead dt 2 lw 1.5 lc rgb limit back
set label 1 "3 % at 20 mVpp" at first 20,first 3 offset 0.5,0.6 tc rgb limit front
stats blocks . "/thd_bp.txt" using 2 nooutput
set yrange [0:1.2*(STATS_max > 3 ? STATS_max : 3)]
plot for [i=1:words(bp_groups)] blocks . "/thd_bp.txt" index i-1 using 1:2 with linespoints \
        pt 7 ps 0.5 lw 1.5 lc corner_colour(word(bp_groups, i)) dt code_dash(word(bp_groups, i)) notitle, \
     for [corner in corners] keyentry with lines lw 1.5 lc position(corners, corner) title corner
set title "LP, IIN to Z"
set xlabel "input (uApp)"
set arrow 1 from graph 0,first 2 to graph 1,first 2 nohead dt 2 lw 1.5 lc rgb limit back
set arrow 2 from first 2,graph 0 to first 2,graph 1 nohead dt 2 lw 1.5 lc rgb limit back
set label 1 "stretch 2 % at 2 uApp" at first 2,first 2 offset 0.5,0.6 tc rgb limit front
stats blocks . "/thd_lp.txt" using 2 nooutput
set yrange [0:1.2*(STATS_max > 2 ? STATS_max : 2)]
plot for [i=1:words(lp_groups)] blocks . "/thd_lp.txt" index i-1 using 1:2 with linespoints \
        pt 7 ps 0.5 lw 1.5 lc corner_colour(word(lp_groups, i)) dt code_dash(word(lp_groups, i)) notitle, \
     for [i=1:words(codes)] keyentry with lines lw 1.5 lc rgb "black" dt i title "code " . word(codes, i)
unset multiplot
