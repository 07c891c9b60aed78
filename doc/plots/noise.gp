# ==============================================================================
# noise.gp  input-referred noise density of the amplifier
# ==============================================================================
# gnuplot -e "data='noise_density.dat'; out='noise.png'" doc/plots/noise.gp

if (!exists("data") || !exists("out")) {
    print "noise.gp: give data and out with -e"
    exit status 2
}

# Every line must hold a frequency and a positive density
stats data using (1) nooutput
lines = STATS_records
stats data using ($1 + $2) nooutput
if (STATS_records != lines) {
    print sprintf("noise.gp: %d of %d lines of %s lack two numbers", lines - STATS_records, lines, data)
    exit status 1
}
stats data using 2 nooutput
if (STATS_min <= 0) {
    print sprintf("noise.gp: %s holds a density of zero or less", data)
    exit status 1
}

set terminal pngcairo size 640,400 font "sans,9"
set output out

# Columns: frequency in Hz, density in V/rtHz from ngspice's inoise_spectrum
set title "Amplifier input-referred noise, .noise estimate in the tracking phase"
set xlabel "frequency (Hz)"
set ylabel "noise density (nV/rtHz)"
set logscale xy
set format x "10^{%L}"
set grid xtics ytics mxtics mytics lc rgb "#e0e0e0", lc rgb "#f0f0f0"
set key top right

at_1k(f, v) = abs(f / 1e3 - 1) < 1e-6 ? v * 1e9 : NaN

plot data using 1:($2 * 1e9) with lines lw 1.5 lc rgb "#3f6fd0" title "input-referred density", \
     data using 1:(at_1k($1, $2)) with points pt 7 ps 1.2 lc rgb "#d04040" title "1 kHz"
