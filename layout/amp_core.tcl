# ==============================================================================
# amp_core.tcl  input pair and capacitor array of the amplifier
# ==============================================================================
# Run from build/layout with Magic's IHP SG13G2 rc file. Writes amp_core.gds.

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via between two metals, drawn as a square of the given size with each
# metal enclosing it by the given margin.
proc via {cut lower upper x y size margin} {
    set half [expr {$size / 2.0}]
    set outer [expr {$half + $margin}]
    rect $lower [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $upper [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Staircase from Metal2 up to TopMetal1, each step offset so no two cuts stack.
proc stack_m2_tm1 {x y} {
    via via2 metal2 metal3 $x $y 0.6 0.2
    rect metal3 $x [expr {$y - 0.5}] [expr {$x + 2.0}] [expr {$y + 0.5}]
    via via3 metal3 metal4 [expr {$x + 2.0}] $y 0.6 0.2
    rect metal4 [expr {$x + 2.0}] [expr {$y - 0.5}] [expr {$x + 4.0}] [expr {$y + 0.5}]
    via via4 metal4 metal5 [expr {$x + 4.0}] $y 0.6 0.2
    rect metal5 [expr {$x + 4.0}] [expr {$y - 1.0}] [expr {$x + 7.0}] [expr {$y + 1.0}]
    via via5 metal5 metal6 [expr {$x + 7.0}] $y 1.0 0.5
    rect metal6 [expr {$x + 7.0}] [expr {$y - 1.5}] [expr {$x + 11.0}] [expr {$y + 1.5}]
}

proc stack_m2_tm2 {x y} {
    stack_m2_tm1 $x $y
    via via6 metal6 metal7 [expr {$x + 11.0}] $y 2.0 0.5
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
}

proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
# Each device is generated once in a scratch cell and placed by name. The
# generator's own vias and Metal2 are left out, because its Metal2 covers every
# finger and would short the straps below.
random seed 1
load scratch
box values 0 0 0 0
set pitch   2.88
set finger  25.0
set half    [magic::gencell sg13g2::sg13_hv_pmos xhalf  w $finger l 2.5 nf 32 guard 1 \
                 viasrc 0 viadrn 0 viagate 0]
set half    [lindex [cellname list children scratch] 0]
box values 200um 0 200um 0
magic::gencell sg13g2::sg13_hv_pmos xdummy w $finger l 2.5 nf 2 guard 1 \
    viasrc 0 viadrn 0 viagate 0
foreach child [cellname list children scratch] {
    if {$child ne $half} { set dummy $child }
}

# The kit's generator stops at 30 um, so the 6 pF unit is drawn by its own
# draw procedure at 63.2 um.
cellname create mim_unit
load mim_unit
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 63.2 l 63.2}]

load amp_core
cellname delete scratch

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# Common-centroid quad, A (inp, foldn) and B (inn, foldp) on the diagonals,
# a two-finger dummy at each row end. Wells abut, so every ring is one well.
set half_w   [expr {2 * (16 * $pitch + 0.36 + 0.3 + 0.62)}]
set dummy_w  [expr {2 * (1 * $pitch + 0.36 + 0.3 + 0.62)}]
set dev_h    [expr {2 * ($finger / 2 + 0.44 + 0.3 + 0.62)}]
set row_w    [expr {2 * $half_w + 2 * $dummy_w}]

# device centres: {x y fingers role}
set rows {}
foreach {cy order} [list [expr {$dev_h / 2}] {A B} [expr {-$dev_h / 2}] {B A}] {
    set x [expr {-$row_w / 2}]
    set row {}
    lappend row [list [expr {$x + $dummy_w / 2}] $cy 2 D]
    set x [expr {$x + $dummy_w}]
    foreach role $order {
        lappend row [list [expr {$x + $half_w / 2}] $cy 32 $role]
        set x [expr {$x + $half_w}]
    }
    lappend row [list [expr {$x + $dummy_w / 2}] $cy 2 D]
    lappend rows $row
}

foreach row $rows {
    foreach device $row {
        lassign $device cx cy fingers role
        set width [expr {$fingers == 32 ? $half_w : $dummy_w}]
        # getcell puts the generated cell 0.77 um below and left of the box
        place [expr {$fingers == 32 ? $half : $dummy}] [expr {$cx - $width / 2 + 0.77}] [expr {$cy - $dev_h / 2 + 0.77}]
    }
}

# Strap heights, relative to a device centre
set strip_top   [expr {$finger / 2 - 0.07}]
set gate_low    [expr {$finger / 2 + 0.14}]
set gate_high   [expr {$finger / 2 + 0.30}]
set pad_half    1.23
set ring_in     0.36

set top_row_y    [expr {$dev_h / 2}]
set bottom_row_y [expr {-$dev_h / 2}]
set collector    [expr {$dev_h + 4.0}]

foreach row $rows {
    set cy [lindex $row 0 1]
    set side [expr {$cy > 0 ? 1 : -1}]

    # tail strap across the whole row, on the side away from the gates
    set source_low  [expr {$cy - $side * 6.0}]
    set source_high [expr {$cy - $side * 2.0}]
    rect metal2 [expr {-$row_w / 2 + 0.3}] [expr {min($source_low, $source_high)}] \
                [expr {$row_w / 2 - 0.3}]  [expr {max($source_low, $source_high)}]

    foreach device $row {
        lassign $device cx cy fingers role
        set strips [expr {$fingers + 1}]
        set first  [expr {$cx - $fingers / 2.0 * $pitch}]

        # source and drain fingers
        for {set k 0} {$k < $strips} {incr k} {
            set x [expr {$first + $k * $pitch}]
            if {$role eq "D" || $k % 2 == 1} {
                rect via1 [expr {$x - 0.13}] [expr {min($source_low, $source_high) + 0.5}] \
                          [expr {$x + 0.13}] [expr {max($source_low, $source_high) - 0.5}]
            } else {
                set drain_low  [expr {$cy + $side * 2.0}]
                set drain_high [expr {$cy + $side * 6.0}]
                rect via1 [expr {$x - 0.13}] [expr {min($drain_low, $drain_high) + 0.5}] \
                          [expr {$x + 0.13}] [expr {max($drain_low, $drain_high) - 0.5}]
            }
        }

        # well ring to tail at both sides
        set ring_x [expr {$fingers / 2.0 * $pitch + $ring_in + 0.07}]
        foreach sign {-1 1} {
            set inner [expr {$cx + $sign * $ring_x}]
            set outer [expr {$cx + $sign * ($ring_x + 0.6)}]
            rect metal1 [expr {min($inner, $outer)}] [expr {min($source_low, $source_high) + 0.5}] \
                        [expr {max($inner, $outer)}] [expr {max($source_low, $source_high) - 0.5}]
            rect via1   [expr {min($inner, $outer) + 0.1}] [expr {min($source_low, $source_high) + 1.0}] \
                        [expr {max($inner, $outer) - 0.1}] [expr {max($source_low, $source_high) - 1.0}]
        }

        # gate bar over the gate contacts on the collector side
        set gate_y1 [expr {$cy + $side * $gate_low}]
        set gate_y2 [expr {$cy + $side * $gate_high}]
        set gate_first [expr {$first + 0.5 * $pitch - $pad_half}]
        set gate_last  [expr {$first + ($fingers - 0.5) * $pitch + $pad_half}]
        set tooth      [expr {$cy + $side * ($finger / 2 - 0.8)}]
        set cut_a      [expr {$cy + $side * ($finger / 2 - 0.6)}]
        set cut_b      [expr {$cy + $side * ($finger / 2 - 0.15)}]
        rect metal1 $gate_first [expr {min($gate_y1, $gate_y2)}] $gate_last [expr {max($gate_y1, $gate_y2)}]

        if {$role eq "D"} {
            # dummy gates down to the tail strap
            set x [expr {$first + 0.5 * $pitch}]
            rect metal1 [expr {$x - 0.5}] [expr {min($tooth, $gate_y2)}] [expr {$x + 0.5}] [expr {max($tooth, $gate_y2)}]
            rect via1 [expr {$x - 0.2}] [expr {min($cut_a, $cut_b)}] [expr {$x + 0.2}] [expr {max($cut_a, $cut_b)}]
            rect metal2 [expr {$x - 0.5}] [expr {min($gate_y1, $source_high)}] [expr {$x + 0.5}] [expr {max($gate_y1, $source_high)}]
            continue
        }

        # drain strap and its risers to the collector on Metal3
        set drain_low  [expr {$cy + $side * 2.0}]
        set drain_high [expr {$cy + $side * 6.0}]
        rect metal2 [expr {$first - 0.15}] [expr {min($drain_low, $drain_high)}] \
                    [expr {$first + $fingers * $pitch + 0.15}] [expr {max($drain_low, $drain_high)}]
        set edge [expr {$side * $collector}]
        foreach k {4 12 20 28} {
            set x [expr {$first + $k * $pitch}]
            rect via2 [expr {$x - 0.5}] [expr {min($drain_low, $drain_high) + 1.0}] \
                      [expr {$x + 0.5}] [expr {max($drain_low, $drain_high) - 1.0}]
            rect metal3 [expr {$x - 0.7}] [expr {min($drain_low, $edge)}] [expr {$x + 0.7}] [expr {max($drain_low, $edge)}]
        }

        # gate teeth between fingers and their risers on Metal2
        foreach k {2 10 18 26} {
            set x [expr {$first + ($k + 0.5) * $pitch}]
            rect metal1 [expr {$x - 0.5}] [expr {min($tooth, $gate_y2)}] [expr {$x + 0.5}] [expr {max($tooth, $gate_y2)}]
            rect via1 [expr {$x - 0.2}] [expr {min($cut_a, $cut_b)}] [expr {$x + 0.2}] [expr {max($cut_a, $cut_b)}]
            set rise [expr {$side * ($collector + 4.0)}]
            rect metal2 [expr {$x - 0.5}] [expr {min($tooth, $rise)}] [expr {$x + 0.5}] [expr {max($tooth, $rise)}]
        }

        # collectors: drains on Metal3, gates on Metal2 beyond them
        set x1 [expr {$first - 0.15}]
        set x2 [expr {$first + $fingers * $pitch + 0.15}]
        set y1 [expr {$side * $collector}]
        set y2 [expr {$side * ($collector + 2.0)}]
        rect metal3 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
        set y1 [expr {$side * ($collector + 4.0)}]
        set y2 [expr {$side * ($collector + 6.0)}]
        rect metal2 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
    }
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# 3 x 6 active units in a ring of dummies. A = Cs on inp, B = Cs on inn,
# P = Cf on inp, N = Cf on inn. Rows and columns are point-symmetric about
# the centre, so A and B share one centroid and P and N mirror each other.
set unit      64.4
set step      72.0
set columns   8
set rows_cap  5
set array_x0  [expr {-$columns * $step / 2}]
set array_y0  90.0
set pattern {
    {B A B A B A}
    {A B P N B A}
    {A B A B A B}
}
array set top_net    {A inp B inn P inp N inn}
array set bottom_net {A es_p B es_n P outn N outp}

proc unit_centre {r c} {
    global array_x0 array_y0 step
    list [expr {$array_x0 + ($c + 0.5) * $step}] [expr {$array_y0 + ($r + 0.5) * $step}]
}

for {set r 0} {$r < $rows_cap} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        lassign [unit_centre $r $c] x y
        place mim_unit [expr {$x - $unit / 2}] [expr {$y - $unit / 2}]
    }
}

# summing-node trunks on TopMetal2, inp exits at the top, inn at the bottom
set trunk_w   10.0
set array_top    [expr {$array_y0 + $rows_cap * $step}]
set inp_bar_y    [expr {$array_top + 6.0}]
set inn_bar_y    [expr {$array_y0 - 16.0}]
for {set c 1} {$c <= 6} {incr c} {
    lassign [unit_centre 1 $c] x y
    set inp_x [expr {$x - 15.0}]
    set inn_x [expr {$x + 15.0}]
    lassign [unit_centre 1 $c] - low
    lassign [unit_centre 3 $c] - high
    rect metal7 [expr {$inp_x - $trunk_w / 2}] [expr {$low - 25.0}] [expr {$inp_x + $trunk_w / 2}] [expr {$inp_bar_y + 5.0}]
    rect metal7 [expr {$inn_x - $trunk_w / 2}] [expr {$inn_bar_y - 5.0}] [expr {$inn_x + $trunk_w / 2}] [expr {$high + 25.0}]
    for {set r 1} {$r <= 3} {incr r} {
        set kind [string index [lindex [lindex $pattern [expr {$r - 1}]] [expr {$c - 1}]] 0]
        lassign [unit_centre $r $c] ux uy
        set tx [expr {$top_net($kind) eq "inp" ? $inp_x : $inn_x}]
        for {set k -2} {$k <= 2} {incr k} {
            set ty [expr {$uy + $k * 10.0}]
            rect via6 [expr {$tx - 2.0}] [expr {$ty - 2.0}] [expr {$tx + 2.0}] [expr {$ty + 2.0}]
        }
    }
}
rect metal7 [expr {$array_x0 - 40.0}] [expr {$inp_bar_y - 5.0}] [expr {-$array_x0 - $step + 20.0}] [expr {$inp_bar_y + 5.0}]
rect metal7 [expr {$array_x0 + $step}] [expr {$inn_bar_y - 5.0}] [expr {-$array_x0 - $step}] [expr {$inn_bar_y + 5.0}]

# bottom plates to Metal4 buses in the column gaps, collected on Metal3 below
array set bus_offset {es_p 1.4 es_n 3.6 out 5.8}
array set collector_y [list \
    es_p [expr {$array_y0 - 3.0}] es_n [expr {$array_y0 - 5.5}] \
    outn [expr {$array_y0 - 8.0}] outp [expr {$array_y0 - 10.5}]]
for {set c 1} {$c <= 6} {incr c} {
    lassign [unit_centre 1 $c] x -
    set gap [expr {$x - $unit / 2 - ($step - $unit)}]
    set used {}
    for {set r 1} {$r <= 3} {incr r} {
        set kind [string index [lindex [lindex $pattern [expr {$r - 1}]] [expr {$c - 1}]] 0]
        set net $bottom_net($kind)
        set lane [expr {[string match out* $net] ? "out" : $net}]
        set bus_x [expr {$gap + $bus_offset($lane)}]
        lassign [unit_centre $r $c] ux uy
        rect metal5 [expr {$bus_x - 0.6}] [expr {$uy - 3.0}] [expr {$ux - $unit / 2 + 1.0}] [expr {$uy + 3.0}]
        via via4 metal4 metal5 $bus_x $uy 0.6 0.2
        if {![info exists top($c,$net)] || $uy > $top($c,$net)} { set top($c,$net) $uy }
        set lane_of($c,$net) $bus_x
    }
    foreach key [array names lane_of $c,*] {
        set net [lindex [split $key ,] 1]
        set bus_x $lane_of($key)
        rect metal4 [expr {$bus_x - 0.6}] [expr {$collector_y($net) - 0.6}] [expr {$bus_x + 0.6}] [expr {$top($c,$net) + 3.0}]
        via via3 metal3 metal4 $bus_x $collector_y($net) 0.6 0.2
    }
}
foreach net {es_p es_n outn outp} {
    rect metal3 [expr {$array_x0 + $step - 10.0}] [expr {$collector_y($net) - 0.6}] \
                [expr {-$array_x0 - $step + 10.0}] [expr {$collector_y($net) + 0.6}]
}

# dummy ring: bottoms joined on Metal5, tops through TopMetal2 pads in the gaps
proc ring_unit {r c} {
    global rows_cap columns
    expr {$r == 0 || $c == 0 || $r == $rows_cap - 1 || $c == $columns - 1}
}
for {set r 0} {$r < $rows_cap} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {![ring_unit $r $c]} continue
        lassign [unit_centre $r $c] x y
        if {$c + 1 < $columns && [ring_unit $r [expr {$c + 1}]] && ($r == 0 || $r == $rows_cap - 1)} {
            rect metal5 [expr {$x + $unit / 2 - 1.0}] [expr {$y - 3.0}] [expr {$x + $step - $unit / 2 + 1.0}] [expr {$y + 3.0}]
            rect metal7 [expr {$x + 22.0}] [expr {$y - 4.0}] [expr {$x + $step - 22.0}] [expr {$y + 4.0}]
            rect via6 [expr {$x + 24.5}] [expr {$y - 1.5}] [expr {$x + 27.5}] [expr {$y + 1.5}]
            rect via6 [expr {$x + $step - 27.5}] [expr {$y - 1.5}] [expr {$x + $step - 24.5}] [expr {$y + 1.5}]
        }
        if {$r + 1 < $rows_cap && ($c == 0 || $c == $columns - 1)} {
            rect metal5 [expr {$x - 3.0}] [expr {$y + $unit / 2 - 1.0}] [expr {$x + 3.0}] [expr {$y + $step - $unit / 2 + 1.0}]
            rect metal7 [expr {$x - 4.0}] [expr {$y + 22.0}] [expr {$x + 4.0}] [expr {$y + $step - 22.0}]
            rect via6 [expr {$x - 1.5}] [expr {$y + 24.5}] [expr {$x + 1.5}] [expr {$y + 27.5}]
            rect via6 [expr {$x - 1.5}] [expr {$y + $step - 27.5}] [expr {$x + 1.5}] [expr {$y + $step - 24.5}]
        }
    }
}

# dummy tops to vss, left of the array and clear of every MIM edge
lassign [unit_centre 2 0] x y
set tie_x [expr {$array_x0 - 10.0}]
rect metal7 $tie_x [expr {$y - 4.0}] [expr {$x - 22.0}] [expr {$y + 4.0}]
rect via6 [expr {$x - 27.5}] [expr {$y - 1.5}] [expr {$x - 24.5}] [expr {$y + 1.5}]
rect metal6 [expr {$tie_x - 3.0}] [expr {$y - 3.0}] [expr {$tie_x + 3.0}] [expr {$y + 3.0}]
rect via6 [expr {$tie_x - 1.5}] [expr {$y - 1.5}] [expr {$tie_x + 1.5}] [expr {$y + 1.5}]
set tv1_x [expr {$tie_x - 6.0}]
rect metal6 [expr {$tv1_x - 1.5}] [expr {$y - 3.0}] [expr {$tie_x}] [expr {$y + 3.0}]
via via5 metal5 metal6 $tv1_x $y 1.0 0.5
rect metal5 [expr {$tv1_x - 2.0}] [expr {$y - 3.0}] [expr {$x - $unit / 2 + 1.0}] [expr {$y + 3.0}]
port_label vss metal5 [expr {$tv1_x - 2.0}] [expr {$y - 3.0}] [expr {$tv1_x + 2.0}] [expr {$y + 3.0}]

# substrate tie below it, so the wiring's substrate capacitance returns to vss
set tap_y [expr {$y - 12.0}]
rect psubdiff [expr {$tv1_x - 1.5}] [expr {$tap_y - 1.5}] [expr {$tv1_x + 1.5}] [expr {$tap_y + 1.5}]
rect psubdiffcont [expr {$tv1_x - 0.5}] [expr {$tap_y - 0.5}] [expr {$tv1_x + 0.5}] [expr {$tap_y + 0.5}]
rect metal1 [expr {$tv1_x - 1.0}] [expr {$tap_y - 1.0}] [expr {$tv1_x + 3.0}] [expr {$tap_y + 1.0}]
via via1 metal1 metal2 [expr {$tv1_x + 2.5}] $tap_y 0.6 0.2
rect metal2 [expr {$tv1_x + 2.0}] [expr {$tap_y - 0.5}] [expr {$tv1_x + 4.5}] [expr {$tap_y + 0.5}]
via via2 metal2 metal3 [expr {$tv1_x + 4.5}] $tap_y 0.6 0.2
rect metal3 [expr {$tv1_x + 4.0}] [expr {$tap_y - 0.5}] [expr {$tv1_x + 6.5}] [expr {$tap_y + 0.5}]
via via3 metal3 metal4 [expr {$tv1_x + 6.5}] $tap_y 0.6 0.2
rect metal4 [expr {$tv1_x + 6.0}] [expr {$tap_y - 0.5}] [expr {$tv1_x + 8.5}] [expr {$tap_y + 0.5}]
via via4 metal4 metal5 [expr {$tv1_x + 8.5}] $tap_y 0.6 0.2
rect metal5 [expr {$tv1_x + 7.5}] [expr {$tap_y - 1.0}] [expr {$tv1_x + 9.5}] [expr {$y - 2.0}]

# ------------------------------------------------------------------------------
# Pair to array
# ------------------------------------------------------------------------------

set gate_y   [expr {$collector + 5.0}]
set left_x   [expr {-$half_w / 2 - 20.0}]
set right_x  [expr {$half_w / 2 - 20.0}]
set inp_x    [expr {$array_x0 - 35.0}]
set low_y    -62.0

# inp: down the left of the array to the top-left and bottom-right A
rect metal7 [expr {$inp_x - 5.0}] [expr {$low_y - 2.0}] [expr {$inp_x + 5.0}] [expr {$inp_bar_y + 5.0}]
stack_m2_tm2 $left_x $gate_y
rect metal7 [expr {$inp_x - 5.0}] [expr {$gate_y - 2.0}] [expr {$left_x + 13.0}] [expr {$gate_y + 2.0}]
stack_m2_tm2 $right_x [expr {-$gate_y}]
rect metal7 [expr {$inp_x - 5.0}] [expr {$low_y - 2.0}] [expr {$right_x + 13.0}] [expr {$low_y + 2.0}]
rect metal7 [expr {$right_x + 9.0}] [expr {$low_y - 2.0}] [expr {$right_x + 13.0}] [expr {-$gate_y + 2.0}]
port_label inp metal7 [expr {$inp_x - 5.0}] 200 [expr {$inp_x + 5.0}] 210

# inn: up from the top-right B, and on TopMetal1 from the bottom-left B
stack_m2_tm2 $right_x $gate_y
rect metal7 [expr {$right_x + 9.0}] [expr {$gate_y - 2.0}] [expr {$right_x + 13.0}] [expr {$inn_bar_y + 5.0}]
stack_m2_tm1 $left_x [expr {-$gate_y}]
set jog_x -20.0
set jog_y 55.0
rect metal6 [expr {$left_x + 7.0}] [expr {-$gate_y - 2.0}] [expr {$jog_x + 2.0}] [expr {-$gate_y + 2.0}]
rect metal6 [expr {$jog_x - 2.0}] [expr {-$gate_y - 2.0}] [expr {$jog_x + 2.0}] [expr {$jog_y + 2.0}]
rect via6 [expr {$jog_x - 1.5}] [expr {$jog_y - 1.5}] [expr {$jog_x + 1.5}] [expr {$jog_y + 1.5}]
rect metal7 [expr {$jog_x - 2.5}] [expr {$jog_y - 2.5}] [expr {$jog_x + 2.5}] [expr {$inn_bar_y + 5.0}]
port_label inn metal7 -100 [expr {$inn_bar_y - 5.0}] -90 [expr {$inn_bar_y + 5.0}]

# ------------------------------------------------------------------------------
# Folded branches and tail
# ------------------------------------------------------------------------------
set drain_y [expr {$collector + 1.0}]
set fold_x  [expr {$half_w - 6.0}]

# foldn: top-left and bottom-right A on Metal4
via via3 metal3 metal4 [expr {-$fold_x}] $drain_y 0.6 0.2
via via3 metal3 metal4 $fold_x [expr {-$drain_y}] 0.6 0.2
rect metal4 [expr {-$fold_x - 1.0}] -47.0 [expr {-$fold_x + 1.0}] $drain_y
rect metal4 [expr {-$fold_x - 1.0}] -47.0 [expr {$fold_x + 1.0}] -45.0
rect metal4 [expr {$fold_x - 1.0}] -47.0 [expr {$fold_x + 1.0}] [expr {-$drain_y}]
port_label foldn metal4 -10 -47.0 10 -45.0

# foldp: top-right and bottom-left B on Metal5
set foldp_x [expr {$fold_x + 4.0}]
foreach {x y} [list $foldp_x $drain_y [expr {-$foldp_x}] [expr {-$drain_y}]] {
    via via3 metal3 metal4 $x $y 0.6 0.2
    via via4 metal4 metal5 $x $y 0.6 0.2
}
rect metal5 [expr {$foldp_x - 1.0}] -51.0 [expr {$foldp_x + 1.0}] $drain_y
rect metal5 [expr {-$foldp_x - 1.0}] -51.0 [expr {$foldp_x + 1.0}] -49.0
rect metal5 [expr {-$foldp_x - 1.0}] -51.0 [expr {-$foldp_x + 1.0}] [expr {-$drain_y}]
port_label foldp metal5 -10 -51.0 10 -49.0

# tail: both row straps joined at the left end
set tail_x [expr {-$row_w / 2 + 0.3}]
rect metal2 $tail_x -11.86 [expr {$tail_x + 1.0}] 11.86
port_label tail metal2 $tail_x -2.0 [expr {$tail_x + 1.0}] 2.0

# electrode and output ports on their collectors
foreach net {es_p es_n outn outp} {
    set x [expr {$array_x0 + $step}]
    port_label $net metal3 $x [expr {$collector_y($net) - 0.6}] [expr {$x + 4.0}] [expr {$collector_y($net) + 0.6}]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
port vss    index 1
port tail   index 2
port foldn  index 3
port foldp  index 4
port inp    index 5
port inn    index 6
port es_p   index 7
port es_n   index 8
port outp   index 9
port outn   index 10
gds write amp_core.gds
quit -noprompt
