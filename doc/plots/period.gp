# ==============================================================================
# period.gp  one excitation period of the channel at 21.3 kohm
# ==============================================================================
# gnuplot -e "data='chan_period.dat'; out='period.png'" doc/plots/period.gp

if (!exists("data") || !exists("out")) {
    print "period.gp: give data and out with -e"
    exit status 2
}

# The third period, the first of the two that the chan bench measures
if (!exists("start")) start = 2.20903125e-3
stop = start + 1e-3
in_period(t) = (t >= start && t <= stop) ? (t - start) * 1e3 : NaN

# Every line must hold six numbers, and the file the whole period
stats data using (1) nooutput
lines = STATS_records
stats data using ($1 + $2 + $3 + $4 + $5 + $6) nooutput
if (STATS_records != lines) {
    print sprintf("period.gp: %d of %d lines of %s lack six numbers", lines - STATS_records, lines, data)
    exit status 1
}
stats data using 1 nooutput
if (STATS_min > start || STATS_max < stop) {
    print sprintf("period.gp: %s does not cover %g s to %g s", data, start, stop)
    exit status 1
}

set terminal pngcairo size 640,400 font "sans,9"
set output out

set multiplot layout 2,1 title "Channel at 21.3 kohm, one excitation period"
set xrange [0:1]
set grid lc rgb "#e0e0e0"
set key bottom left opaque

set lmargin 10
set bmargin 1
set format x ""
set ylabel "voltage (V)"
set yrange [-2.2:2.2]
plot data using (in_period($1)):2 with lines lw 1.2 lc rgb "#3f6fd0" title "outp - outn", \
     data using (in_period($3)):4 with lines lw 1.2 lc rgb "#d04040" title "dmp - dmn"

set tmargin 0.5
set bmargin 3.5
set format x "%g"
set xlabel "time from period start (ms)"
set ylabel "out_p - out_n (V)" noenhanced
set autoscale y
set format y "%.4f"
plot data using (in_period($5)):6 with lines lw 1.2 lc rgb "#2a8a2a" notitle

unset multiplot
