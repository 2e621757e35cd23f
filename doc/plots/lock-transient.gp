# ==============================================================================================
# lock-transient.gp                             Cold start of the model and the step response
# ==============================================================================================
# Runs: the model's cold start at the corner on the committed tables of bench model
# (tubil_model run tests/cases/model-tables-tt.txt --trace FILE), and bench loop at the corner
# (signoff sim signoff/tubil.toml loop --corner tt), its run folder's step_response.dat from
# transistor run B and the model on the same start. `make plots` sets cold, step, output and
# corner.

if (!exists("cold") || !exists("step") || !exists("output") || !exists("corner")) {
    exit error "lock-transient.gp: set cold, step, output and corner"
}
if (system(sprintf("test -s '%s' && echo 1", cold)) ne "1") exit error sprintf("lock-transient.gp: no file %s", cold)
if (system(sprintf("test -s '%s' && echo 1", step)) ne "1") exit error sprintf("lock-transient.gp: no file %s", step)

# one block per reference, nine columns, or fail
references = system(sprintf("awk '!/^#/ && NF > 0 { if (NF != 9) bad = 1; else if (!seen[$1]++) printf \"%%s \", $1 } \
    END { if (bad) print \"garbled\" }' '%s'", cold))
if (words(references) < 1 || strstrt(references, "garbled") > 0) exit error sprintf("lock-transient.gp: %s is not a cold start trace", cold)

# step size and edge from the trace's header
step_words = system(sprintf("sed -n -E 's/^# Step of ([-0-9.]+) ps at edge ([0-9]+).*/\\1 \\2/p' '%s'", step))
if (words(step_words) != 2) exit error sprintf("lock-transient.gp: %s names no step", step)
step_ps = real(word(step_words, 1))
stats step using 2:5 nooutput
if (STATS_records < 10 || STATS_min_x >= 0 || STATS_max_x <= 0) exit error sprintf("lock-transient.gp: %s has no edges either side of the step", step)

set terminal pngcairo size 800,600 font "Sans,10" enhanced
set output output
set multiplot layout 2,1 title sprintf("Lock transient at %s", corner)

# cold start
set title sprintf("Cold start from release: model on the tables of bench model (schematic, drawn cells extracted), %s", corner) noenhanced
set xlabel "time from release (µs)"
set ylabel "|DCO frequency error| over 2 µs (ppm)"
set logscale y
set format y "10^{%L}"
set yrange [0.01:1e5]
set grid xtics ytics
set key bottom left opaque box
set arrow 1 from graph 0, first 10 to graph 1, first 10 nohead dt 2 lc "black" front
plot for [b=0:words(references)-1] cold index b using 2:(abs($4)) with lines lw 1.5 lc b+1 \
         title sprintf("reference %.1f MHz", real(word(references, b+1))), \
     keyentry with lines dt 2 lc "black" title "limit, 10 ppm over 2 µs"
unset arrow 1

# step response
set title sprintf("%.0f ps reference step, gear held in acquisition, %s: bench loop run B (schematic, drawn cells extracted) and model", \
                  step_ps, corner) noenhanced
set xlabel "reference cycles from the step"
set ylabel "time error less pre-step level (ps)"
unset logscale y
set format y "%g"
set autoscale y
set yrange [*:*]
set key bottom right opaque box
set arrow 2 from graph 0, first 0 to graph 1, first 0 nohead lc "gray50"
plot step using 2:5 with linespoints lw 2 pt 7 ps 0.6 lc "#b2182b" title "transistors", \
     step using 2:6 with linespoints lw 2 pt 4 ps 0.6 lc "#1f3b99" title "model"
unset multiplot
