#!/usr/bin/env tclsh
# ==============================================================================
# model.tcl  model fit from block runs, against the transistors
# ==============================================================================
# Usage: tclsh scripts/model.tcl ?-model-only?
# Run by signoff as a command bench, with SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST set. -model-only leaves out the transistor run, for the
# recorded sweeps. Any failed run or unread result exits 1 before a figure
# is printed.

source [file join [file dirname [info script]] figures.tcl]
source [file join [file dirname [info script]] channel_runs.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable points       11
    variable sigma_low    47.0
    variable sigma_high   2400.0
    variable check_ohms   {417 5000 21300}
    variable model_vvp    build/model/gf_model.vvp
}

# ------------------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------------------
# Points of a block run as {x y} pairs, rising in x, from the measures
# NAME_in_K and NAME_out_K for K = 1, 2 ... in the log.
proc model::paired_points {values input output} {
    set pairs {}
    for {set index 1} {[dict exists $values ${input}_$index]} {incr index} {
        lappend pairs [figures::need $values ${input}_$index ${output}_$index]
    }
    if {[llength $pairs] < 2} {
        error "fewer than two points of $input"
    }
    set pairs [lsort -real -index 0 $pairs]
    for {set index 1} {$index < [llength $pairs]} {incr index} {
        if {[lindex $pairs $index 0] <= [lindex $pairs [expr {$index - 1}] 0]} {
            error "two points of $input at [lindex $pairs $index 0]"
        }
    }
    return $pairs
}

# Least-squares line through {x y} pairs: {slope offset}
proc model::line_fit {pairs} {
    set count [llength $pairs]
    if {$count < 2} {
        error "a line needs two points"
    }
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sum_x  [expr {$sum_x + $x}]
        set sum_y  [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set denominator [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$denominator == 0} {
        error "points share one x"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $denominator}]
    return [list $slope [expr {($sum_y - $slope * $sum_x) / $count}]]
}

# Time constant of a first-order step from {time value} samples and its
# final value. Samples from 2 % to 60 % of the way left are fitted as a
# straight line in the log of the distance to the end.
proc model::time_constant {samples final} {
    lassign [lindex $samples 0] start_time start_value
    set span [expr {$final - $start_value}]
    if {$span == 0} {
        error "the step has no height"
    }
    set pairs {}
    foreach sample $samples {
        lassign $sample time value
        set left [expr {($final - $value) / $span}]
        if {$left >= 0.02 && $left <= 0.6} {
            lappend pairs [list $time [expr {log($left)}]]
        }
    }
    if {[llength $pairs] < 5} {
        error "too few samples on the step"
    }
    set slope [lindex [line_fit $pairs] 0]
    if {$slope >= 0} {
        error "the step does not settle"
    }
    return [expr {-1.0 / $slope}]
}

# Source current table and the solution's middle voltage
proc model::fit_excitation {log} {
    set values [figures::read_measures $log]
    set pairs {}
    set middles {}
    for {set index 1} {[dict exists $values exc_v_$index]} {incr index} {
        lappend pairs [figures::need $values exc_v_$index exc_i_$index]
        lappend middles [lindex [figures::need $values exc_mid_$index] 0]
    }
    if {[llength $pairs] < 2} {
        error "fewer than two excitation points in $log"
    }
    set pairs [lsort -real -index 0 $pairs]
    foreach pair $pairs {
        if {[lindex $pair 1] <= 0} {
            error "excitation current [lindex $pair 1] A is not positive"
        }
    }
    set vsol [expr {[tcl::mathop::+ {*}$middles] / [llength $middles]}]
    return [list $pairs $vsol]
}

proc model::fit_buffer {log step_file} {
    set values [figures::read_measures $log]
    set pairs [paired_points $values buf_in buf_out]
    lassign [figures::read_columns $step_file 2] times voltages
    set samples {}
    foreach time $times voltage $voltages {
        if {$time >= 300.5e-6} {
            lappend samples [list $time $voltage]
        }
    }
    set final [lindex [figures::need $values buf_step_end] 0]
    return [list $pairs [time_constant $samples $final]]
}

proc model::write_parameters {path corner exc_pairs vsol amp_pairs buf_pairs tau} {
    set handle [open $path w]
    puts $handle "# Model parameters at $corner from the block runs of model.tcl"
    puts $handle "exc_vsol 1\n0 $vsol"
    foreach {name pairs} [list exc_current $exc_pairs amp_transfer $amp_pairs buf_transfer $buf_pairs] {
        puts $handle "$name [llength $pairs]"
        foreach pair $pairs {
            puts $handle [join $pair " "]
        }
    }
    puts $handle "buf_tau 1\n0 $tau"
    close $handle
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
proc model::conductivities {} {
    variable points
    variable sigma_low
    variable sigma_high
    set values {}
    for {set index 0} {$index < $points} {incr index} {
        lappend values [expr {$sigma_low * pow($sigma_high / $sigma_low, double($index) / ($points - 1))}]
    }
    return $values
}

# Line through the end points of {resistance output} pairs: its slope, its
# offset, and the distance of each point from it in percent of the output at
# the larger resistance end, in order of resistance.
proc model::end_point_line {points} {
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] low_ohm low_v
    lassign [lindex $points end] high_ohm high_v
    if {$high_ohm == $low_ohm || $high_v == 0} {
        error "no span for a line"
    }
    set slope [expr {($high_v - $low_v) / ($high_ohm - $low_ohm)}]
    set offset [expr {$low_v - $slope * $low_ohm}]
    set distances {}
    foreach point $points {
        lassign $point ohm output
        lappend distances [expr {($output - $slope * $ohm - $offset) / abs($high_v) * 100.0}]
    }
    return [list $slope $offset $distances]
}

proc model::nonlinearity_pct {points} {
    return [figures::largest_magnitude [lindex [end_point_line $points] 2]]
}

# Largest difference of model and transistors, in percent of full scale.
# Both are dicts of output against resistance.
proc model::agreement_pct {model transistors full_scale} {
    if {$full_scale == 0} {
        error "full scale is zero"
    }
    set differences {}
    dict for {ohm output} $transistors {
        if {![dict exists $model $ohm]} {
            error "no model point at $ohm ohm"
        }
        lappend differences [expr {[dict get $model $ohm] - $output}]
    }
    return [expr {[figures::largest_magnitude $differences] / abs($full_scale) * 100.0}]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc model::block_run {folder deck header netlist} {
    variable root
    set tag [file rootname [file tail $deck]]
    set text [runs::deck [file join $root benches $deck] $tag {} $header $netlist]
    runs::run_case [file join $folder $tag] $text $tag
    return [file join $folder $tag]
}

# Mean output of the model over the second period and over periods 3 and 4
proc model::model_run {vvp parameters ohm} {
    if {[catch {exec vvp -n $vvp +params=$parameters +rcell=$ohm 2>@1} output]} {
        error "model run at $ohm ohm: $output"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(vo_second|vo_late) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "model run at $ohm ohm: $name is not a number"
            }
            dict set values $name $value
        } elseif {[string match *ERROR* $line]} {
            error "model run at $ohm ohm: $line"
        }
    }
    return [figures::need $values vo_second vo_late]
}

proc model::print_figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Block runs and the fit, into FOLDER/model.params
proc model::fit_corner {folder header netlist corner} {
    set exc_log [file join [block_run $folder model_exc.sp $header $netlist] run.log]
    lassign [fit_excitation $exc_log] exc_pairs vsol
    set amp_folder [block_run $folder model_amp.sp $header $netlist]
    set amp_pairs [paired_points [figures::read_measures [file join $amp_folder run.log]] amp_in amp_out]
    set buf_folder [block_run $folder model_buf.sp $header $netlist]
    lassign [fit_buffer [file join $buf_folder run.log] [file join $buf_folder buf_step.dat]] buf_pairs tau
    set parameters [file join $folder model.params]
    write_parameters $parameters $corner $exc_pairs $vsol $amp_pairs $buf_pairs $tau
    lassign [line_fit $amp_pairs] amp_gain amp_offset
    return [dict create parameters $parameters exc_current_ua [expr {[lindex $exc_pairs 0 1] * 1e6}] \
                amp_gain $amp_gain amp_offset_mv [expr {$amp_offset * 1e3}] lowpass_tau_us [expr {$tau * 1e6}]]
}

# Transfer of the model and the transistors into FOLDER/transfer.dat, with
# a dash where no transistor figure was taken
proc model::write_transfer {path corner rows} {
    set handle [open $path w]
    puts $handle "# conductivity_us_cm resistance_ohm model_v transistor_v, $corner"
    foreach row [lsort -real -index 0 $rows] {
        puts $handle [join $row " "]
    }
    close $handle
}

proc model::main {transistors} {
    variable root
    variable check_ohms
    variable model_vvp
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set folder $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed corner"}]
    set vvp [file join $root $model_vvp]
    if {![file readable $vvp]} {
        error "no compiled model at $vvp (make build)"
    }
    set fit [fit_corner $folder $header $netlist $corner]
    set parameters [dict get $fit parameters]

    # model over the conductivity range
    set curve {}
    set rows {}
    foreach sigma [conductivities] {
        set ohm [expr {1e6 / $sigma}]
        lassign [model_run $vvp $parameters $ohm] second late
        lappend curve [list $ohm $late]
        lappend rows [list $sigma $ohm $late -]
    }
    if {!$transistors} {
        write_transfer [file join $folder transfer.dat] $corner $rows
        print_figure inl_pct [nonlinearity_pct $curve]
        foreach name {exc_current_ua amp_gain amp_offset_mv lowpass_tau_us} {
            print_figure $name [dict get $fit $name]
        }
        return
    }

    # transistors at three points, from a chan deck of this bench
    set chan_text [runs::deck [file join $root benches chan.sp] chan {} $header $netlist]
    runs::run_case [file join $folder chan] $chan_text chan
    set chan_values [figures::read_measures [file join $folder chan run.log]]
    set measured [dict create]
    set measured_second [dict create]
    foreach ohm $check_ohms tag {417 5k 21k} {
        dict set measured $ohm [lindex [figures::need $chan_values vo_$tag] 0]
        dict set measured_second $ohm [lindex [figures::need $chan_values vo_${tag}_p2] 0]
    }
    set model [dict create]
    set model_second [dict create]
    foreach ohm $check_ohms {
        lassign [model_run $vvp $parameters $ohm] second late
        dict set model $ohm $late
        dict set model_second $ohm $second
        lappend rows [list [expr {1e6 / $ohm}] $ohm $late [dict get $measured $ohm]]
    }
    write_transfer [file join $folder transfer.dat] $corner $rows

    # third and fourth periods, and the second for comparison
    set full_scale [dict get $measured 21300]
    print_figure inl_pct       [nonlinearity_pct $curve]
    print_figure agree_pct     [agreement_pct $model $measured $full_scale]
    print_figure fs_v          $full_scale
    print_figure model_fs_v    [dict get $model 21300]
    print_figure agree_pct_p2  [agreement_pct $model_second $measured_second [dict get $measured_second 21300]]
    foreach name {exc_current_ua amp_gain amp_offset_mv lowpass_tau_us} {
        print_figure $name [dict get $fit $name]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argv eq ""} {
        set transistors 1
    } elseif {$argv eq "-model-only"} {
        set transistors 0
    } else {
        puts stderr "usage: model.tcl ?-model-only?"
        exit 2
    }
    if {[catch {model::main $transistors} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
