#!/usr/bin/env tclsh
# ==============================================================================
# plot_period.tcl  one excitation period as a small PNG
# ==============================================================================
# Usage: tclsh scripts/plot_period.tcl DATA START_S OUT.png
# DATA is an ngspice wrdata file of three voltages (six columns), each drawn
# in its own strip over the 1 ms that follows START_S.

source [file join [file dirname [info script]] figures.tcl]

lassign $argv data_path start output_path
if {$output_path eq ""} {
    puts stderr "usage: plot_period.tcl DATA START_S OUT.png"
    exit 2
}
lassign [figures::read_columns $data_path 6] times first - second - third
set stop [expr {$start + 1e-3}]

set width  600
set strip  120
set height [expr {3 * $strip}]
set pixels [lrepeat [expr {$width * $height}] {255 255 255}]

proc plot_strip {pixels index times values start stop color} {
    upvar width width strip strip height height
    set low 1e9
    set high -1e9
    foreach time $times value $values {
        if {$time < $start || $time > $stop} continue
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    set span [expr {max($high - $low, 1e-6)}]
    set top [expr {$index * $strip + 8}]
    set usable [expr {$strip - 16}]
    set previous ""
    foreach time $times value $values {
        if {$time < $start || $time > $stop} continue
        set x [expr {int(($time - $start) / ($stop - $start) * ($width - 1))}]
        set y [expr {$top + int(($high - $value) / $span * $usable)}]
        if {$previous ne ""} {
            lassign $previous x0 y0
            set from [expr {min($y0, $y)}]
            set to [expr {max($y0, $y)}]
            for {set row $from} {$row <= $to} {incr row} {
                lset pixels [expr {$row * $width + $x}] $color
            }
        }
        set previous [list $x $y]
    }
    for {set x 0} {$x < $width} {incr x} {
        lset pixels [expr {($index * $strip) * $width + $x}] {160 160 160}
    }
    return $pixels
}

set pixels [plot_strip $pixels 0 $times $first  $start $stop {200 40 40}]
set pixels [plot_strip $pixels 1 $times $second $start $stop {40 110 40}]
set pixels [plot_strip $pixels 2 $times $third  $start $stop {40 40 200}]

# PNG with one IDAT chunk of unfiltered RGB rows
proc chunk {type body} {
    set crc [zlib crc32 $type$body]
    return [binary format I [string length $body]]$type$body[binary format I $crc]
}
set raw ""
for {set row 0} {$row < $height} {incr row} {
    append raw \x00
    for {set x 0} {$x < $width} {incr x} {
        append raw [binary format ccc {*}[lindex $pixels [expr {$row * $width + $x}]]]
    }
}
set png "\x89PNG\r\n\x1a\n"
append png [chunk IHDR [binary format IIccccc $width $height 8 2 0 0 0]]
append png [chunk IDAT [zlib compress $raw]]
append png [chunk IEND ""]
set channel [open $output_path wb]
puts -nonewline $channel $png
close $channel
