# ==============================================================================================
# phase-noise.gp                                Phase noise in total and by source
# ==============================================================================================
# Run: bench model at the corner (signoff sim signoff/tubil.toml model --corner tt), its run
# folder's phase_noise.dat: a header naming the columns, offset_hz first, then dBc/Hz in total
# and by source. `make plots` sets data, output and corner.

if (!exists("data") || !exists("output") || !exists("corner")) exit error "phase-noise.gp: set data, output and corner"
if (system(sprintf("test -s '%s' && echo 1", data)) ne "1") exit error sprintf("phase-noise.gp: no file %s", data)

# column names from the header, with or without a leading #
header = system(sprintf("grep -m1 -E '^#?[[:space:]]*offset_hz([[:space:]]|$)' '%s' | sed -E 's/^#?[[:space:]]*//'", data))
if (words(header) < 2 || word(header, 1) ne "offset_hz") {
    exit error sprintf("phase-noise.gp: %s has no header line offset_hz followed by the sources", data)
}
header_line = int(system(sprintf("grep -m1 -n -E '^#?[[:space:]]*offset_hz([[:space:]]|$)' '%s' | cut -d: -f1", data)))
columns = words(header)

# every data row numeric in every named column, or fail
rows = int(system(sprintf("awk 'NR > %d && !/^#/ && NF > 0' '%s' | wc -l", header_line, data)))
bad = int(system(sprintf("awk 'NR > %d && !/^#/ && NF > 0 { if (NF != %d) { bad++; next } \
    for (i = 1; i <= NF; i++) if ($i !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { bad++; break } } END { print bad + 0 }' '%s'", \
    header_line, columns, data)))
if (rows < 2 || bad > 0) exit error sprintf("phase-noise.gp: %s has %d rows, %d of them not %d numbers", data, rows, bad, columns)

set terminal pngcairo size 800,500 font "Sans,10" enhanced
set output output
set title sprintf("Output phase noise, total and by source: model estimate, bench model, %s", corner) noenhanced
set xlabel "offset (Hz)"
set ylabel "phase noise (dBc/Hz)"
set logscale x
set autoscale xfix
set format x "10^{%L}"
set grid xtics ytics mxtics
set key top right opaque box

# the total thick, the sources thin
plot for [i=2:columns] data skip header_line using 1:i with lines \
     lw (word(header, i) eq "total" || strstrt(word(header, i), "total") == 1 ? 3 : 1.5) title word(header, i) noenhanced
