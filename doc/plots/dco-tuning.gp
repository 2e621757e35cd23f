# ==============================================================================================
# dco-tuning.gp                                 DCO tuning curves of every band
# ==============================================================================================
# Run: bench dco at the corner (signoff sim signoff/tubil.toml dco --corner tt), its run folder's
# dco_curves.dat. `make plots` sets data, output and corner.

if (!exists("data") || !exists("output") || !exists("corner")) exit error "dco-tuning.gp: set data, output and corner"
if (system(sprintf("test -s '%s' && echo 1", data)) ne "1") exit error sprintf("dco-tuning.gp: no file %s", data)

# every band at fine 0 and 127, or fail
stats data using 1:3 nooutput
if (STATS_records != 128 || STATS_min_x != 0 || STATS_max_x != 63) {
    exit error sprintf("dco-tuning.gp: %s holds %d points of bands %d to %d, not bands 0 to 63 at two codes", \
                       data, STATS_records, STATS_min_x, STATS_max_x)
}

set terminal pngcairo size 800,500 font "Sans,10" noenhanced
set output output
set title sprintf("DCO tuning curves of every band, %s: bench dco, schematic, drawn cells extracted", corner)
set xlabel "fine code"
set ylabel "DCO frequency (GHz)"
set xrange [0:127]
set xtics 0, 16, 112
set xtics add ("127" 127)
set yrange [2.9:3.4]
set mxtics 2
set grid xtics ytics
set cbrange [0:63]
set cbtics 8
set cblabel "band"
set palette defined (0 "#1f3b99", 21 "#2ca02c", 42 "#e6a100", 63 "#b2182b")
set key bottom right opaque box

# operating range: 32 times 97.5 to 102.5 MHz
low  = 32 * 97.5e-3
high = 32 * 102.5e-3
set arrow from graph 0, first low to graph 1, first low nohead dt 2 lc "black" front
set arrow from graph 0, first high to graph 1, first high nohead dt 2 lc "black" front

plot data using 2:($3 * 1e-3):1 with linespoints lc palette pt 7 ps 0.5 lw 1 notitle, \
     keyentry with linespoints lc "gray40" pt 7 ps 0.5 title "measured at fine 0 and 127 (short runs), straight lines between", \
     keyentry with lines dt 2 lc "black" title "operating range, 3.12 to 3.28 GHz"
