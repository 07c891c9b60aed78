#!/usr/bin/env tclsh
# ==============================================================================
# post.tcl  figures of one bench run for signoff
# ==============================================================================
# Usage: tclsh scripts/post.tcl BENCH [RUN_FOLDER]
# The run folder defaults to $SIGNOFF_DIR. Any missing or garbled result
# stops with a non-zero exit, so no figure is printed from it.

source [file join [file dirname [info script]] figures.tcl]

proc print_figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Figures of the third and fourth periods, then the same figures of the
# second period under the suffix _p2, for comparison
set windows {"" _p2}

proc bench_chan {folder} {
    global windows
    set values [figures::read_measures [file join $folder run.log]]
    foreach suffix $windows {
        lassign [figures::need $values vo_417$suffix vo_5k$suffix vo_21k$suffix] low mid full
        set currents [figures::need $values idd_417$suffix idd_5k$suffix idd_21k$suffix]
        set sources [figures::need $values src_417$suffix src_5k$suffix src_21k$suffix]

        print_figure fs_v$suffix      $full
        print_figure tz_norm$suffix   [figures::transimpedance_norm $low $full]
        print_figure lin_pct$suffix   [figures::linearity_pct $low $mid $full]
        print_figure idd_ua$suffix    [expr {[figures::largest_magnitude $currents] * 1e6}]
        print_figure src_max_v$suffix [tcl::mathfunc::max {*}$sources]
        print_terminals $values {417 5k 21k} $suffix
    }

    # dummy overlap at each bridge edge, in ns
    foreach edge {c0 c2 c64 c66} {
        lassign [figures::need $values overlap_$edge] overlap
        print_figure dum_overlap_${edge}_ns [expr {$overlap * 1e9}]
    }
}

# Highest driven terminal and dummy node over every channel of a run
proc print_terminals {values tags suffix} {
    set drives {}
    set dummies {}
    foreach tag $tags {
        lappend drives drv_$tag$suffix
        lappend dummies dum_$tag$suffix
    }
    print_figure drv_max_v$suffix [tcl::mathfunc::max {*}[figures::need $values {*}$drives]]
    print_figure dum_max_v$suffix [tcl::mathfunc::max {*}[figures::need $values {*}$dummies]]
}

proc bench_edc {folder} {
    global windows
    set values [figures::read_measures [file join $folder run.log]]
    foreach suffix $windows {
        set baselines [dict create]
        set shifted [dict create]
        foreach {resistance tag} {417 417 21300 21k} {
            dict set baselines $resistance [lindex [figures::need $values vo_${tag}_0$suffix] 0]
            dict set shifted $resistance [figures::need $values \
                vo_${tag}_eap$suffix vo_${tag}_ean$suffix vo_${tag}_esp$suffix vo_${tag}_esn$suffix]
        }
        print_figure shift_pct$suffix [figures::shift_pct $baselines $shifted [dict get $baselines 21300]]
        set tags {}
        foreach resistance {417 21k} {
            foreach run {0 eap ean esp esn} {
                lappend tags ${resistance}_$run
            }
        }
        print_terminals $values $tags $suffix
    }
}

proc bench_netdc {folder} {
    global windows
    set values [figures::read_measures [file join $folder run.log]]
    foreach suffix $windows {
        set names {}
        foreach tag {417 21k} {
            foreach drive {pos neg} {
                foreach electrode {ea_p ea_n} {
                    lappend names idc_${tag}_${drive}_${electrode}$suffix
                }
            }
        }
        print_figure idc_na$suffix [expr {[figures::largest_magnitude [figures::need $values {*}$names]] * 1e9}]
        print_terminals $values {417_pos 417_neg 21k_pos 21k_neg} $suffix
    }
}

proc bench_offset {folder} {
    global windows
    set values [figures::read_measures [file join $folder run.log]]
    foreach suffix $windows {
        lassign [figures::need $values vo_short$suffix] output
        print_figure vos_mv$suffix [expr {$output / $figures::gain * 1e3}]
    }
}

# Operating point of each AC run, as printed by the stab bench before it. The
# summing-node range is the amplifier input range of the architecture
# (section 4). A small-signal figure from any other bias is not printed.
# The amplifier's two loops are taken with the cell at 417 ohm and 21.3 kohm,
# and each figure is the worse of the two.
set stab_runs                {op op2}
set stab_amp_loops           {amp_417 amp_21k cmfb_417 cmfb_21k}
set stab_summing_range       {1.4 1.95}
set stab_output_cm_tolerance 0.05
set stab_bias_target         1.2
set stab_bias_tolerance      0.02
set stab_follower_offset     0.01

proc stab_window {name value low high} {
    if {$value < $low || $value > $high} {
        error [format "operating point %s = %.4g V is outside %.4g V to %.4g V" $name $value $low $high]
    }
}

proc stab_operating_point {values run} {
    global stab_summing_range stab_output_cm_tolerance stab_bias_target
    global stab_bias_tolerance stab_follower_offset stab_amp_loops
    lassign [figures::need $values ${run}_vdd ${run}_buf_in] vdd follower_in
    lassign $stab_summing_range low high

    foreach loop $stab_amp_loops {
        foreach side {sum_p sum_n} {
            set name ${run}_${loop}_$side
            stab_window $name [lindex [figures::need $values $name] 0] $low $high
        }
        lassign [figures::need $values ${run}_${loop}_out_p ${run}_${loop}_out_n] out_p out_n
        stab_window "${run}_${loop} output common mode" [expr {($out_p + $out_n) / 2.0}] \
            [expr {$vdd / 2.0 - $stab_output_cm_tolerance}] [expr {$vdd / 2.0 + $stab_output_cm_tolerance}]
    }

    foreach name [list ${run}_vtoi_fb ${run}_buf_fb] {
        stab_window $name [lindex [figures::need $values $name] 0] \
            [expr {$stab_bias_target - $stab_bias_tolerance}] [expr {$stab_bias_target + $stab_bias_tolerance}]
    }

    foreach name [list ${run}_buf_out_p ${run}_buf_out_n] {
        stab_window $name [lindex [figures::need $values $name] 0] \
            [expr {$follower_in - $stab_follower_offset}] [expr {$follower_in + $stab_follower_offset}]
    }
}

proc bench_stab {folder} {
    global stab_runs
    set values [figures::read_measures [file join $folder run.log]]
    foreach run $stab_runs {
        stab_operating_point $values $run
    }

    set results {}
    foreach {figure loops} {
        amp_pm_deg  {amp_417 amp_21k}
        cmfb_pm_deg {cmfb_417 cmfb_21k}
        vtoi_pm_deg vtoi
        buf_pm_deg  {buf_p buf_n}
    } {
        set margins {}
        foreach loop $loops {
            lassign [figures::probe_loop_gain [file join $folder ${loop}_v.dat] \
                                              [file join $folder ${loop}_i.dat]] frequencies gains
            set margin [figures::phase_margin $frequencies $gains]
            lappend margins $margin
            if {[regexp {^(amp|cmfb)_(\w+)$} $loop -> block resistance]} {
                lappend results ${block}_pm_${resistance}_deg $margin
            }
        }
        lappend results $figure [tcl::mathfunc::min {*}$margins]
    }
    foreach {figure margin} $results {
        print_figure $figure $margin
    }
}

proc bench_noise {folder} {
    set values [figures::read_measures [file join $folder run.log]]
    lassign [figures::need $values vdd_v sum_p_v sum_n_v out_cm_v vn_freq_hz vn_raw_nv] vdd sum_p sum_n out_cm frequency noise
    figures::check_amp_bias $vdd $sum_p $sum_n $out_cm
    figures::within vn_freq_hz $frequency 999.0 1001.0
    print_figure vn_nv $noise
}

# Summing nodes in continuous use, 1000 s after the reset has opened once.
# The figures are printed before the bias is checked, so a node outside the
# input range is seen in the log as well as stopping the script. The pair's
# margin is its gate-to-drain voltage, because the extracted core gives no
# vdsat to compare Vsd with.
set steady_reset_open_v 0.05

proc bench_steady {folder} {
    global steady_reset_open_v
    set values [figures::read_measures [file join $folder run.log]]
    lassign [figures::need $values vdd_v rst_v sum_p_early sum_n_early sum_p_v sum_n_v \
                                   out_p_v out_n_v foldn_v foldp_v] \
        vdd reset early_p early_n sum_p sum_n out_p out_n foldn foldp
    figures::within rst_v $reset -$steady_reset_open_v $steady_reset_open_v

    print_figure sum_low_v  [expr {min($sum_p, $sum_n)}]
    print_figure sum_high_v [expr {max($sum_p, $sum_n)}]
    print_figure drift_mv   [expr {1e3 * [figures::largest_magnitude \
                                   [list [expr {$sum_p - $early_p}] [expr {$sum_n - $early_n}]]]}]
    print_figure pair_gd_v  [expr {min($sum_p - $foldn, $sum_n - $foldp)}]

    figures::check_amp_bias $vdd $sum_p $sum_n [expr {($out_p + $out_n) / 2.0}]
}

# Return loop at 417 ohm and 21.3 kohm, reset open and closed. The operating
# point of each AC run is checked first, because a failed one becomes a
# transient one and its margins would still print. The summing nodes must sit
# in the amplifier's input range, which they miss when the reset opens before
# the amplifier has settled, and the reset must be open while tracking.
# The loop is broken at both inputs of the return amplifier, which senses
# their sum, so the margin is taken from both sides together. At 21.3 kohm
# the es_p side alone read 136 deg where a single break at the sink output of
# the return amplifier reads 124 deg at tt; both sides together read 124 deg.
set retloop_cases {417_track 417_rest 21k_track 21k_rest}
set retloop_runs  {op op2}
set retloop_reset_margin_v 0.3

proc retloop_operating_point {values run} {
    global retloop_cases retloop_reset_margin_v
    lassign [figures::need $values ${run}_vdd ${run}_vsol] vdd vsol
    figures::within ${run}_vsol $vsol 0.9 1.1
    foreach case $retloop_cases {
        lassign [figures::need $values ${run}_ret_$case ${run}_sol_$case ${run}_sum_$case ${run}_rst_$case] \
            ret solution summing reset
        figures::within ${run}_ret_$case $ret 0.3 1.5
        figures::within ${run}_sol_$case $solution [expr {$vsol - 0.05}] [expr {$vsol + 0.05}]
        figures::within ${run}_sum_$case $summing $figures::sum_low_v $figures::sum_high_v
        if {[string match *_track $case]} {
            figures::within ${run}_rst_$case $reset -$retloop_reset_margin_v $retloop_reset_margin_v
        } else {
            figures::within ${run}_rst_$case $reset [expr {$vdd - $retloop_reset_margin_v}] \
                [expr {$vdd + $retloop_reset_margin_v}]
        }
    }
}

proc bench_retloop {folder} {
    global retloop_cases retloop_runs
    set values [figures::read_measures [file join $folder run.log]]
    foreach run $retloop_runs {
        retloop_operating_point $values $run
    }
    foreach case $retloop_cases {
        lassign [figures::probe_pair_loop_gain [file join $folder ret_${case}_v.dat] \
                                               [file join $folder ret_${case}_i.dat]] frequencies gains
        print_figure ret_pm_${case}_deg [figures::phase_margin $frequencies $gains]
    }
}

proc bench_startup {folder} {
    set values [figures::read_measures [file join $folder run.log]]
    lassign [figures::need $values ramp_end amp_dc] ramp_end amp_dc
    lassign [figures::read_columns [file join $folder startup.dat] 4] times feedback - reference
    print_figure settle_us [expr {[figures::settle_time $times $feedback $reference 0.02 $ramp_end] * 1e6}]
    print_figure amp_dc_mv [expr {abs($amp_dc) * 1e3}]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: post.tcl BENCH \[RUN_FOLDER\]"
    exit 2
}
set bench [lindex $argv 0]
if {[llength $argv] == 2} {
    set folder [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    puts stderr "post.tcl: SIGNOFF_DIR is not set"
    exit 2
}
if {[info commands bench_$bench] eq ""} {
    puts stderr "post.tcl: unknown bench $bench"
    exit 2
}
if {[catch {bench_$bench $folder} message]} {
    puts stderr "post.tcl $bench: $message"
    exit 1
}
