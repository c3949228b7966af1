# ------------------------------------------------------------------------------
# loop_gain.gp   resonator loop gain with its margins, BAND low, code 16
# ------------------------------------------------------------------------------

# usage: gnuplot -e "data='DIR'; output='FILE.png'; corners='tt ...'" loop_gain.gp

load data.'/loop_margins.gp'

set terminal pngcairo size 800,500 font "DejaVu Sans,10" linewidth 1.5 noenhanced
set output output

colours = "#202020 #1f5fbf #c03020 #2f9f4f #b07a10"
corner_file(corner) = sprintf("%s/loop_b0c16_%s.dat", data, corner)

magnitude_db(re, im) = 20 * log10(sqrt(re**2 + im**2))
wrap(degrees) = degrees - 360 * floor((degrees + 180) / 360)
raw_phase(re, im) = atan2(im, re) * 180 / pi

# The phase is unwrapped row by row, so that it runs on through -180 deg
# instead of jumping to +180. The state restarts with each file.
unwrap(degrees) = (column(0) == 0 ? phase_sum = degrees : phase_sum = phase_sum + wrap(degrees - phase_last), \
                   phase_last = degrees, phase_sum)

# ------------------------------------------------------------------------------
# corner to mark
# ------------------------------------------------------------------------------

marked = "tt"
do for [corner in corners] {
    if (value("pm_deg_".corner) < value("pm_deg_".marked)) { marked = corner }
}
crossover = value("crossover_mhz_".marked) * 1e6
worst_crossing = value("pm_mhz_".marked) * 1e6
phase_margin = value("pm_deg_".marked)
gain_margin = value("gm_db_".marked)

# first -180 deg crossing below unity, for the gain-margin arrow
phase_before = 0
stats corner_file(marked) skip 1 using \
    (phase_now = unwrap(raw_phase($2, $3)), magnitude_now = magnitude_db($2, $3), \
     (column(0) > 0 && !exists("phase_crossover") && phase_before > -180 && phase_now <= -180 \
      && magnitude_now < 0) ? phase_crossover = $1 : 0, \
     phase_before = phase_now, $1) nooutput

# ------------------------------------------------------------------------------
# frame
# ------------------------------------------------------------------------------

set multiplot title "Loop gain of the loaded resonator, BAND low, code 16" font ",11"
set label 9 "signoff sim baures.toml loop; extracted core, bias and CMFB, other blocks schematic" \
    at screen 0.5, 0.905 center font ",9" tc "#404040"
set logscale x
set xrange [1e4:2e10]
set grid xtics ytics lc "#d0d0d0"
set lmargin at screen 0.10
set rmargin at screen 0.96
set arrow 1 from crossover, graph 0 to crossover, graph 1 nohead dashtype 3 lc "#808080"
if (exists("phase_crossover")) {
    set arrow 2 from phase_crossover, graph 0 to phase_crossover, graph 1 nohead dashtype 3 lc "#808080"
}

# ------------------------------------------------------------------------------
# magnitude
# ------------------------------------------------------------------------------

set tmargin at screen 0.86
set bmargin at screen 0.50
set ylabel "Magnitude (dB)"
set format x ""
set yrange [-70:60]
set ytics 20
set key bottom left box opaque samplen 2 width 2 Left reverse font "DejaVu Sans Mono,9"
if (exists("phase_crossover")) {
    set arrow 3 from phase_crossover, 0 to phase_crossover, -gain_margin heads size screen 0.008, 30 lc "#202020"
    set label 1 sprintf("GM %.1f dB (%s)", gain_margin, marked) at phase_crossover, -gain_margin / 2 right offset -0.8, 0
}
set arrow 4 from 1e4, 0 to 2e10, 0 nohead lc "#808080"

plot for [i = 1:words(corners)] corner_file(word(corners, i)) skip 1 \
     using 1:(magnitude_db($2, $3)) with lines lc rgb word(colours, i) \
     title sprintf("%-8s PM %4.1f deg  GM %4.1f dB", word(corners, i), \
                   value("pm_deg_".word(corners, i)), value("gm_db_".word(corners, i)))

# ------------------------------------------------------------------------------
# phase
# ------------------------------------------------------------------------------

unset label 1
unset label 9
unset arrow 3
unset arrow 4
set tmargin at screen 0.48
set bmargin at screen 0.12
set ylabel "Phase (deg)"
set xlabel "Frequency (Hz)"
set format x "%.0s%c"
set yrange [-240:30]
set ytics 60
set key off
set arrow 5 from worst_crossing, -180 to worst_crossing, -180 + phase_margin heads size screen 0.008, 30 lc "#202020"
set arrow 7 from worst_crossing, graph 0 to worst_crossing, graph 1 nohead dashtype 3 lc "#808080"
set label 2 sprintf("PM %.1f deg (%s)", phase_margin, marked) at worst_crossing, -180 + phase_margin / 2 right offset -0.8, 0
set arrow 6 from 1e4, -180 to 2e10, -180 nohead lc "#808080"

plot for [i = 1:words(corners)] corner_file(word(corners, i)) skip 1 \
     using 1:(unwrap(raw_phase($2, $3))) with lines lc rgb word(colours, i) notitle

unset multiplot
