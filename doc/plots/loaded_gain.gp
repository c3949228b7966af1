# ------------------------------------------------------------------------------
# loaded_gain.gp   loaded amplifier gain and phase at the sign-off corners
# ------------------------------------------------------------------------------

# usage: gnuplot -e "data='DIR'; output='FILE.png'; corners='tt ...'" loaded_gain.gp

load data.'/loaded_ac_figures.gp'

set terminal pngcairo size 800,500 font "DejaVu Sans,10" linewidth 1.5 noenhanced
set output output

colours = "#202020 #1f5fbf #c03020 #2f9f4f #b07a10"
corner_file(corner) = sprintf("%s/loaded_ac_%s.dat", data, corner)
gain_at(corner) = value("gain_10m_db_".corner)

# ------------------------------------------------------------------------------
# frame
# ------------------------------------------------------------------------------

set multiplot title "Loaded amplifier gain v(out)/v(B), BAND low, code 16" font ",11"
set label 3 "signoff sim baures.toml loaded_ac; extracted core, bias and CMFB, other blocks schematic" \
    at screen 0.5, 0.905 center font ",9" tc "#404040"
set logscale x
set xrange [1e6:100e6]
set format x "%.0s"
set grid xtics ytics mxtics lc "#d0d0d0"
set lmargin at screen 0.10
set rmargin at screen 0.96
set arrow 1 from 10e6, graph 0 to 10e6, graph 1 nohead dashtype 3 lc "#808080"

# ------------------------------------------------------------------------------
# gain
# ------------------------------------------------------------------------------

set tmargin at screen 0.86
set bmargin at screen 0.50
set ylabel "Gain (dB)"
set format x ""
set yrange [15:55]
set ytics 5
set key top right box opaque samplen 2 Left reverse
set arrow 2 from 1e6, 30 to 100e6, 30 nohead dashtype 2 lc "#808080"
set label 1 "specification limit at 10 MHz" at 1.15e6, 28 tc "#606060" font ",9"

plot for [i = 1:words(corners)] corner_file(word(corners, i)) skip 1 using 1:2 with lines \
     lc rgb word(colours, i) \
     title sprintf("%s   %.1f dB at 10 MHz", word(corners, i), gain_at(word(corners, i)))

# ------------------------------------------------------------------------------
# phase
# ------------------------------------------------------------------------------

unset arrow 2
unset label 1
unset label 3
set tmargin at screen 0.48
set bmargin at screen 0.12
set ylabel "Phase (deg)"
set xlabel "Frequency (MHz)"
set format x "%.0s"
set autoscale y
set ytics auto
set key off

plot for [i = 1:words(corners)] corner_file(word(corners, i)) skip 1 using 1:3 with lines \
     lc rgb word(colours, i) notitle

unset multiplot
