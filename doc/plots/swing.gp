# ------------------------------------------------------------------------------
# swing.gp   third harmonic against output swing at both capacitance ends
# ------------------------------------------------------------------------------

# usage: gnuplot -e "data='DIR'; output='FILE.png'" swing.gp

set terminal pngcairo size 800,500 font "DejaVu Sans,10" linewidth 1.5 noenhanced
set output output

curves = data.'/swing_sweep.dat'
colours = "#202020 #1f5fbf #c03020 #2f9f4f #b07a10"
full_scale = 0.46
limit = -60

# The columns after the amplitude run by corner, BAND low then BAND high, and
# the header line holds their titles.
colour(column) = word(colours, (column - 2) / 2 + 1)
dash(column)   = (column - 2) % 2 + 1
marker(column) = (column - 2) % 2 ? 6 : 7

# ------------------------------------------------------------------------------
# frame
# ------------------------------------------------------------------------------

set label 8 "Third harmonic of the loaded resonator against its 10 MHz swing" \
    at screen 0.5, 0.955 center font ",11"
set label 9 "signoff sim baures.toml swing (make swing_sweep); extracted core, bias and CMFB, other blocks schematic" \
    at screen 0.5, 0.905 center font ",9" tc "#404040"
set tmargin at screen 0.86
set lmargin at screen 0.10
set rmargin at screen 0.96
set logscale x
set xrange [0.08:1]
set xtics ("0.1" 0.1, "0.2" 0.2, "0.3" 0.3, "0.5" 0.5, "1" 1)
set mxtics 10
set grid xtics ytics mxtics lc "#d0d0d0"
set xlabel "Amplitude swing_pk, differential peak (V)"
set ylabel "HD3 (dBc)"
set key top left box opaque samplen 3 Left reverse

# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------

set arrow 1 from graph 0, first limit to graph 1, first limit nohead dashtype 2 lc "#808080"
set label 1 "project row at full scale" at 0.085, limit - 2 tc "#606060" font ",9"
set arrow 2 from full_scale, graph 0 to full_scale, graph 1 nohead dashtype 3 lc "#808080"
set label 2 sprintf("full scale %.2f V", full_scale) at full_scale, graph 0.04 left offset 0.5, 0 \
    tc "#606060" font ",9"

plot for [column = 2:*] curves using 1:column with linespoints dt dash(column) \
     pt marker(column) ps 0.8 lc rgb colour(column) title columnheader(column)
