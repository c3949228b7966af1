# ------------------------------------------------------------------------------
# wakeup.gp   whole-circuit wake-up and 10 MHz tone at tt
# ------------------------------------------------------------------------------

# usage: gnuplot -e "data='DIR'; output='FILE.png'" wakeup.gp

load data.'/wakeup_figures.gp'

set terminal pngcairo size 800,540 font "DejaVu Sans,10" linewidth 1.5 noenhanced
set output output

curves = data.'/wakeup_tt.dat'
vdd = 1.8
ready_time = t_ready_tt * 1e9

# ------------------------------------------------------------------------------
# frame
# ------------------------------------------------------------------------------

set multiplot title "Wake-up of the whole circuit at tt, BAND low, code 16" font ",11"
set label 9 "signoff sim baures.toml wakeup --corner tt; extracted core, bias and CMFB, other blocks schematic" \
    at screen 0.5, 0.91 center font ",9" tc "#404040"
set xrange [0:2200]
set xtics 200
set mxtics 2
set grid xtics lc "#d0d0d0"
set lmargin at screen 0.12
set rmargin at screen 0.96
set arrow 1 from ready_time, graph 0 to ready_time, graph 1 nohead dashtype 3 lc "#808080"
set format x ""

# ------------------------------------------------------------------------------
# control signals
# ------------------------------------------------------------------------------

# Each logic trace is drawn 0.7 high on its own baseline.
set tmargin at screen 0.87
set bmargin at screen 0.61
set yrange [-0.2:5]
set ytics ("READY" 0.35, "release" 1.35, "cmfb_en" 2.35, "bias_en" 3.35, "PD" 4.35) scale 0
set key off
set label 1 sprintf("READY %.1f ns after PD falls", ready_ns_tt) at ready_time, 0.35 left offset 1, 0

plot for [trace = 2:6] curves skip 1 using ($1 * 1e9):(6 - trace + column(trace) / vdd * 0.7) \
     with lines lc "#202020"

# ------------------------------------------------------------------------------
# output common mode
# ------------------------------------------------------------------------------

unset label 1
unset label 9
set tmargin at screen 0.59
set bmargin at screen 0.37
set yrange [0.85:1.30]
set ytics 0.05 format "%.2f"
set grid xtics ytics lc "#d0d0d0"
set ylabel "Output CM (V)"
set key top right box opaque samplen 2 Left reverse
set label 2 sprintf("%.1f mV from 0.6 VDD at READY", cm_error_mv_tt) at ready_time, 0.9 left offset 1, 0

plot curves skip 1 using ($1 * 1e9):8 with lines lc "#808080" dashtype 2 title "0.6 VDD", \
     curves skip 1 using ($1 * 1e9):7 with lines lc "#1f5fbf" title "(OUTP + OUTN) / 2"

# ------------------------------------------------------------------------------
# differential output
# ------------------------------------------------------------------------------

unset label 2
set tmargin at screen 0.35
set bmargin at screen 0.10
set yrange [-200:200]
set ytics 100 format "%.0f"
set ylabel "Differential (mV)"
set xlabel "Time (ns)"
set format x "%.0f"
set key off
set label 3 "10 MHz tone of 20 mV a side from 700 ns" at 40, 150 left font ",9"
set label 4 sprintf("v(out)/v(B) %.1f dB from 1.2 to 2.2 us", gain_10m_db_tt) at 40, 100 left font ",9"

plot curves skip 1 using ($1 * 1e9):($9 * 1e3) with lines lc "#c03020"

unset multiplot
