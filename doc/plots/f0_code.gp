# ------------------------------------------------------------------------------
# f0_code.gp   centre frequency against code, both bands
# ------------------------------------------------------------------------------

# usage: gnuplot -e "data='FILE.dat'; output='FILE.png'; corners='tt ...'; made='REVISION'" f0_code.gp
#
# The data file holds one block a corner and band, in the order of corners
# with BAND low first, each of lines CODE MODEL_MHZ TRANSISTOR_MHZ.

set terminal pngcairo size 1100,700 font "DejaVu Sans,10" linewidth 1.5 noenhanced
set output output

colours = "#202020 #1f5fbf #c03020 #7b3fa0 #d08000"
bands   = "low high"

set title sprintf("Centre frequency against code and band (make model_sweep, %s)", made) font ",11"
set xlabel "Code"
set ylabel "Centre frequency (MHz)"
set xrange [-0.5:31.5]
set xtics 4
set grid xtics ytics lc "#d0d0d0"
set key outside right top samplen 2

# BAND low solid with filled points, BAND high dashed with open points
count = 2 * words(corners)
corner(k) = word(corners, k / 2 + 1)
colour(k) = word(colours, k / 2 + 1)
band(k)   = word(bands, k % 2 + 1)
dash(k)   = k % 2 + 1
marker(k) = k % 2 ? 6 : 7

plot for [k = 0:count - 1] data index k using 1:2 with lines dt dash(k) lc rgb colour(k) \
         title sprintf("%s, BAND %s, model", corner(k), band(k)), \
     for [k = 0:count - 1] data index k using 1:3 with points pt marker(k) ps 0.7 lc rgb colour(k) \
         title sprintf("%s, BAND %s, transistors", corner(k), band(k))
