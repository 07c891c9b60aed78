# ==============================================================================
# layout.gp  drawn amplifier core as filled layer boxes
# ==============================================================================
# gnuplot -e "data='BOXES.dat'; out='layout.png'" doc/plots/layout.gp

if (!exists("data") || !exists("out")) {
    print "layout.gp: give data and out with -e"
    exit status 2
}

set terminal pngcairo size 640,400 font "sans,9"
set output out

# Each block is a layer name and lines of four numbers
stats data every ::1 using (1) nooutput
lines = STATS_records
layers = STATS_blocks
stats data every ::1 using ($1 + $2 + $3 + $4) nooutput
if (STATS_records != lines || lines == 0) {
    print sprintf("layout.gp: %d of %d boxes of %s lack four numbers", lines - STATS_records, lines, data)
    exit status 1
}

set title "Drawn amplifier core amp\\_core"
set xlabel "x (um)"
set ylabel "y (um)"
set size ratio -1
set key outside right center
set grid lc rgb "#e0e0e0"
set style fill transparent solid 0.55 noborder

array colours[4] = ["#3c9a3c", "#d04040", "#e08a2a", "#3f6fd0"]

plot for [layer = 0:layers - 1] data index layer \
     using (($1 + $3) / 2):(($2 + $4) / 2):(($3 - $1) / 2):(($4 - $2) / 2) \
     with boxxyerror lc rgb colours[layer % 4 + 1] title columnheader(1)
