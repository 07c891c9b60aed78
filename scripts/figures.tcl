# ==============================================================================
# figures.tcl  figures of the channel from ngspice results
# ==============================================================================

namespace eval figures {
    variable full_scale_ohm 21300.0
    variable low_ohm        417.0
    variable mid_ohm        5000.0
    variable gain           8.0
    variable excitation_a   10e-6
    variable sum_low_v      1.4
    variable sum_high_v     1.95
    variable out_cm_tol_v   0.1
}

# ------------------------------------------------------------------------------
# Reading results
# ------------------------------------------------------------------------------
# Every measure is read from the log as "name = number". A failed measure
# keeps its old value in ngspice, so any failure line voids the whole log.
proc figures::read_measures {path} {
    if {![file readable $path]} {
        error "no ngspice log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {(failed|error)} $line] && [regexp -nocase {meas|measure} $line]} {
            error "failed measure in $path: [string trim $line]"
        }
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "value of $name is not a number in $path: $value"
            }
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc figures::need {values args} {
    set result {}
    foreach name $args {
        if {![dict exists $values $name]} {
            error "measure $name is missing"
        }
        lappend result [dict get $values $name]
    }
    return $result
}

# Columns of an ngspice wrdata file, one list each.
proc figures::read_columns {path count} {
    if {![file readable $path]} {
        error "no data file at $path"
    }
    set channel [open $path r]
    set columns [lrepeat $count {}]
    set rows 0
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            close $channel
            error "expected $count columns in $path, found [llength $fields]: $line"
        }
        for {set index 0} {$index < $count} {incr index} {
            set field [lindex $fields $index]
            if {![string is double -strict $field]} {
                close $channel
                error "not a number in $path: $field"
            }
            lset columns $index [concat [lindex $columns $index] [list $field]]
        }
        incr rows
    }
    close $channel
    if {$rows < 2} {
        error "too few rows in $path"
    }
    return $columns
}

proc figures::within {name value low high} {
    if {$value < $low || $value > $high} {
        error "$name = $value is outside $low to $high"
    }
    return $value
}

proc figures::largest_magnitude {numbers} {
    if {[llength $numbers] == 0} {
        error "nothing to compare"
    }
    set worst 0.0
    foreach value $numbers {
        if {abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Channel transfer
# ------------------------------------------------------------------------------
proc figures::transimpedance_norm {output_low output_full} {
    variable full_scale_ohm
    variable low_ohm
    variable gain
    variable excitation_a
    return [expr {($output_full - $output_low) /
                  (($full_scale_ohm - $low_ohm) * $gain * $excitation_a)}]
}

# Distance of the mid point from the line through the end points, in
# percent of full scale.
proc figures::linearity_pct {output_low output_mid output_full} {
    variable full_scale_ohm
    variable low_ohm
    variable mid_ohm
    if {$output_full == 0} {
        error "full scale is zero"
    }
    set slope [expr {($output_full - $output_low) / ($full_scale_ohm - $low_ohm)}]
    set line [expr {$output_low + $slope * ($mid_ohm - $low_ohm)}]
    return [expr {abs($output_mid - $line) / abs($output_full) * 100.0}]
}

# Largest shift from the baseline of each resistance, in percent of full scale.
proc figures::shift_pct {baselines shifted full_scale} {
    if {$full_scale == 0} {
        error "full scale is zero"
    }
    set shifts {}
    foreach {resistance outputs} $shifted {
        if {![dict exists $baselines $resistance]} {
            error "no baseline at $resistance"
        }
        set base [dict get $baselines $resistance]
        foreach output $outputs {
            lappend shifts [expr {($output - $base) / abs($full_scale) * 100.0}]
        }
    }
    return [largest_magnitude $shifts]
}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
# Middlebrook's combination of a voltage and a current injection:
# T = (Tv Ti - 1) / (Tv + Ti + 2), on complex numbers given as {re im}.
proc figures::complex_mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc figures::complex_div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "division by zero in loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc figures::middlebrook {tv ti} {
    set product [complex_mul $tv $ti]
    set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
    set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] \
                          [expr {[lindex $tv 1] + [lindex $ti 1]}]]
    return [complex_div $numerator $denominator]
}

# Loop gain from the two injection runs at a break x (driver) to y (load).
# Voltage run: Tv = -v(x) / v(y). Current run, with a unit current into x
# and i the current of the 0 V source from y to x: Ti = (1 + i) / (-i).
proc figures::probe_loop_gain {voltage_file current_file} {
    lassign [read_columns $voltage_file 6] frequencies x_re x_im y_frequencies y_re y_im
    lassign [read_columns $current_file 3] i_frequencies i_re i_im
    if {[llength $i_frequencies] != [llength $frequencies]} {
        error "injection runs differ in length"
    }
    set loop_gains {}
    foreach xr $x_re xi $x_im yr $y_re yi $y_im ir $i_re ii $i_im {
        set tv [complex_div [list [expr {-$xr}] [expr {-$xi}]] [list $yr $yi]]
        set ti [complex_div [list [expr {1.0 + $ir}] $ii] [list [expr {-$ir}] [expr {-$ii}]]]
        lappend loop_gains [middlebrook $tv $ti]
    }
    return [list $frequencies $loop_gains]
}

# Loop gain from the two injection runs at a break of two nodes at once,
# x_p to y_p and x_n to y_n, driven in common mode, where the loop senses the
# sum of y_p and y_n (the return amplifier's inputs). The sums of the two
# sides stand for the voltages and currents of one node, so with a unit
# current into each x: Tv = -(x_p + x_n) / (y_p + y_n) and
# Ti = (2 + i_p + i_n) / -(i_p + i_n). One side alone is not the loop gain
# when the sides carry unequal shares of the returned signal.
# Voltage file: x_p y_p x_n y_n. Current file: i_p i_n.
proc figures::probe_pair_loop_gain {voltage_file current_file} {
    set voltages [read_columns $voltage_file 12]
    set currents [read_columns $current_file 6]
    set frequencies [lindex $voltages 0]
    foreach column {3 6 9} {
        same_frequencies $frequencies [lindex $voltages $column] $voltage_file
    }
    foreach column {0 3} {
        same_frequencies $frequencies [lindex $currents $column] $current_file
    }
    lassign $voltages - xp_re xp_im - yp_re yp_im - xn_re xn_im - yn_re yn_im
    lassign $currents - ip_re ip_im - in_re in_im
    set loop_gains {}
    foreach xpr $xp_re xpi $xp_im ypr $yp_re ypi $yp_im xnr $xn_re xni $xn_im ynr $yn_re yni $yn_im \
            ipr $ip_re ipi $ip_im inr $in_re ini $in_im {
        set x [list [expr {$xpr + $xnr}] [expr {$xpi + $xni}]]
        set y [list [expr {$ypr + $ynr}] [expr {$ypi + $yni}]]
        set i [list [expr {$ipr + $inr}] [expr {$ipi + $ini}]]
        set tv [complex_div [list [expr {-[lindex $x 0]}] [expr {-[lindex $x 1]}]] $y]
        set ti [complex_div [list [expr {2.0 + [lindex $i 0]}] [lindex $i 1]] \
                            [list [expr {-[lindex $i 0]}] [expr {-[lindex $i 1]}]]]
        lappend loop_gains [middlebrook $tv $ti]
    }
    return [list $frequencies $loop_gains]
}

# Every column of frequencies must be the same sweep, point by point.
proc figures::same_frequencies {reference frequencies path} {
    if {[llength $frequencies] != [llength $reference]} {
        error "injection runs differ in length in $path"
    }
    foreach expected $reference frequency $frequencies {
        if {abs($frequency - $expected) > 1e-6 * abs($expected)} {
            error "frequencies differ in $path: $frequency against $expected"
        }
    }
}

# Phase margin at the first fall of |T| through 1, with the phase unwrapped
# from the lowest frequency, where a negative feedback loop reads 0 degrees.
proc figures::phase_margin {frequencies loop_gains} {
    set pi [expr {acos(-1.0)}]
    set previous_phase ""
    set previous_magnitude ""
    set offset 0.0
    if {[llength $frequencies] != [llength $loop_gains]} {
        error "frequencies and loop gains differ in length"
    }
    foreach frequency $frequencies gain $loop_gains {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi + $offset}]
        if {$previous_phase ne ""} {
            while {$phase - $previous_phase > 180.0} {
                set phase [expr {$phase - 360.0}]
                set offset [expr {$offset - 360.0}]
            }
            while {$phase - $previous_phase < -180.0} {
                set phase [expr {$phase + 360.0}]
                set offset [expr {$offset + 360.0}]
            }
        } elseif {$magnitude <= 1.0} {
            error "loop gain is below 1 at the lowest frequency"
        }
        if {$previous_magnitude ne "" && $previous_magnitude > 1.0 && $magnitude <= 1.0} {
            set fraction [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
            set crossing [expr {$previous_phase + $fraction * ($phase - $previous_phase)}]
            return [expr {180.0 + $crossing}]
        }
        set previous_phase $phase
        set previous_magnitude $magnitude
    }
    error "loop gain never falls through 1"
}

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
# Time after start at which value last lay outside tolerance of target. A
# value still outside at the end gives the whole span, so it can never pass.
proc figures::settle_time {times values targets tolerance start} {
    set last $start
    set end [lindex $times end]
    foreach time $times value $values target $targets {
        if {$time < $start} continue
        if {abs($value - $target) > $tolerance * abs($target)} {
            set last $time
        }
    }
    if {$last == $end} {
        return [expr {$end - $start}]
    }
    return [expr {$last - $start}]
}

# ------------------------------------------------------------------------------
# Amplifier operating point
# ------------------------------------------------------------------------------
# A small-signal figure is only taken where the summing nodes lie in the input
# range and the output common mode sits near vdd/2.
proc figures::check_amp_bias {vdd sum_p sum_n out_cm} {
    variable sum_low_v
    variable sum_high_v
    variable out_cm_tol_v
    foreach {name value} [list inp $sum_p inn $sum_n] {
        if {$value < $sum_low_v || $value > $sum_high_v} {
            error [format "summing node %s at %.4f V, outside %.2f V to %.2f V" $name $value $sum_low_v $sum_high_v]
        }
    }
    if {abs($out_cm - $vdd / 2.0) > $out_cm_tol_v} {
        error [format "output common mode at %.4f V, more than %.2f V from %.4f V" $out_cm $out_cm_tol_v [expr {$vdd / 2.0}]]
    }
}
