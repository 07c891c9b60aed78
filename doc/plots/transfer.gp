# ==============================================================================
# transfer.gp  channel output against cell resistance
# ==============================================================================
# gnuplot -e "data='transfer.dat'; out='transfer.png'" doc/plots/transfer.gp

if (!exists("data") || !exists("out")) {
    print "transfer.gp: give data and out with -e"
    exit status 2
}

# Columns: conductivity_us_cm resistance_ohm model_v transistor_v, with "-"
# where a point has no transistor figure.
set datafile missing "-"

# Every line must hold three numbers and a fourth or "-"
stats data using (1) nooutput
lines = STATS_records
stats data using ($1 + $2 + $3) nooutput
if (STATS_records != lines) {
    print sprintf("transfer.gp: %d of %d lines of %s lack three numbers", lines - STATS_records, lines, data)
    exit status 1
}
stats data using 4 nooutput
if (STATS_records + STATS_invalid != lines || STATS_records == 0) {
    print sprintf("transfer.gp: the transistor column of %s is garbled or empty", data)
    exit status 1
}

set terminal pngcairo size 640,400 font "sans,9"
set output out

set title "Channel transfer, model and transistors"
set xlabel "segment resistance (kohm)"
set ylabel "out_p - out_n (V)" noenhanced
set logscale xy
set xtics ("0.3" 0.3, "1" 1, "3" 3, "10" 10, "30" 30)
set ytics ("0.03" 0.03, "0.1" 0.1, "0.3" 0.3, "1" 1, "3" 3)
set mxtics 10
set mytics 10
set xrange [0.3:30]
set yrange [0.02:3]
set grid lc rgb "#e0e0e0"
set key top left

plot data using ($2 / 1e3):3 with linespoints pt 7 ps 0.8 lw 1.2 lc rgb "#3f6fd0" title "model", \
     data using ($2 / 1e3):4 with points pt 6 ps 2 lw 1.5 lc rgb "#d04040" title "transistors"
