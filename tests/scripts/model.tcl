# ==============================================================================
# model.tcl  tests of the model fit and its figures
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root scripts model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ideal_line {ohms {slope 8e-5}} {
    set points {}
    foreach ohm $ohms {
        lappend points [list $ohm [expr {$slope * $ohm}]]
    }
    return $points
}

# ------------------------------------------------------------------------------
# Fitting
# ------------------------------------------------------------------------------
test model-line {an inverting line of gain 8 with an offset} -body {
    lassign [model::line_fit {{-0.2 1.61} {0.05 -0.39} {0.25 -1.99}}] slope offset
    list [near $slope -8.0 1e-9] [near $offset 0.01 1e-9]
} -result {1 1}

test model-line-one-x {points on one x are an error} -body {
    model::line_fit {{0.1 1.0} {0.1 2.0}}
} -returnCodes error -match glob -result {*share one x*}

test model-tau {a 50 us step gives 50 us} -body {
    set samples {}
    for {set index 0} {$index < 400} {incr index} {
        set time [expr {$index * 1e-6}]
        lappend samples [list $time [expr {2.0 - 1.5 * exp(-$time / 50e-6)}]]
    }
    near [model::time_constant $samples 2.0] 50e-6 1e-9
} -result 1

test model-tau-falling {a falling step gives its time constant too} -body {
    set samples {}
    for {set index 0} {$index < 400} {incr index} {
        set time [expr {$index * 1e-6}]
        lappend samples [list $time [expr {-1.0 + 1.0 * exp(-$time / 20e-6)}]]
    }
    near [model::time_constant $samples -1.0] 20e-6 1e-9
} -result 1

test model-tau-flat {a step with no height is an error} -body {
    model::time_constant {{0 1.0} {1e-6 1.0}} 1.0
} -returnCodes error -match glob -result {*no height*}

test model-excitation {source points come out rising in voltage with the mean middle} -body {
    lassign [model::fit_excitation [file join $cases model_exc_known run.log]] pairs vsol
    list $pairs [near $vsol 1.02 1e-12]
} -result {{{1.00e+00 1.00e-05} {1.30e+00 9.90e-06}} 1}

test model-excitation-short {a point without its middle voltage is an error} -body {
    model::fit_excitation [file join $cases model_exc_short run.log]
} -returnCodes error -match glob -result {*exc_mid_1 is missing*}

test model-excitation-missing {a missing log is an error} -body {
    model::fit_excitation [file join $cases no_such_run run.log]
} -returnCodes error -match glob -result {*no ngspice log*}

test model-excitation-garbled {a garbled value is an error} -body {
    model::fit_excitation [file join $cases garbled run.log]
} -returnCodes error -match glob -result {*not a number*}

test model-buffer {buffer points sorted and a 50 us low-pass} -body {
    lassign [model::fit_buffer [file join $cases model_buf_known run.log] \
                               [file join $cases model_buf_known buf_step.dat]] pairs tau
    list [lindex $pairs 0] [lindex $pairs end] [near $tau 50e-6 0.5e-6]
} -result {{-0.2 -0.199} {1.5 1.502} 1}

test model-buffer-no-step {a missing step file is an error} -body {
    model::fit_buffer [file join $cases model_buf_known run.log] [file join $cases model_buf_known none.dat]
} -returnCodes error -match glob -result {*no data file*}

test model-pairs-duplicate {two points at one input are an error} -body {
    model::paired_points {amp_in_1 0.1 amp_out_1 0.8 amp_in_2 0.1 amp_out_2 0.81} amp_in amp_out
} -returnCodes error -match glob -result {*two points*}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
test model-conductivities {eleven points from 47 to 2400 uS/cm, log-spaced} -body {
    set values [model::conductivities]
    list [llength $values] [near [lindex $values 0] 47 1e-9] [near [lindex $values end] 2400 1e-9] \
         [near [expr {[lindex $values 1] / [lindex $values 0]}] [expr {[lindex $values end] / [lindex $values end-1]}] 1e-9]
} -result {11 1 1 1}

test model-inl-straight {a straight line has no nonlinearity} -body {
    near [model::nonlinearity_pct [ideal_line {417 2000 5000 21300}]] 0.0 1e-12
} -result 1

test model-inl-known {the larger of two bows counts, in either order} -body {
    set first [ideal_line {417 2000 5000 21300}]
    lset first 1 1 [expr {[lindex $first 1 1] + 0.5e-3}]
    lset first 2 1 [expr {[lindex $first 2 1] - 0.852e-3}]
    set second [ideal_line {417 2000 5000 21300}]
    lset second 1 1 [expr {[lindex $second 1 1] - 0.852e-3}]
    lset second 2 1 [expr {[lindex $second 2 1] + 0.5e-3}]
    list [near [model::nonlinearity_pct $first] 0.05 1e-9] \
         [near [model::nonlinearity_pct [lreverse $second]] 0.05 1e-9]
} -result {1 1}

test model-inl-inverted {an inverted channel gives the same figure} -body {
    set points [ideal_line {417 5000 21300} -8e-5]
    lset points 1 1 [expr {[lindex $points 1 1] + 0.852e-3}]
    near [model::nonlinearity_pct $points] 0.05 1e-9
} -result 1

test model-agree-known {the larger difference counts, in either order} -body {
    set model [dict create 417 0.0340 5000 0.4000 21300 1.7010]
    set first [dict create 417 0.0330 5000 0.4000 21300 1.7040]
    set second [dict create 21300 1.7040 5000 0.4000 417 0.0330]
    list [near [model::agreement_pct $model $first 1.704] [expr {0.003 / 1.704 * 100}] 1e-9] \
         [near [model::agreement_pct $model $second 1.704] [expr {0.003 / 1.704 * 100}] 1e-9]
} -result {1 1}

test model-agree-missing {a transistor point without a model point is an error} -body {
    model::agreement_pct {417 0.034} {417 0.033 5000 0.4} 1.704
} -returnCodes error -match glob -result {*no model point at 5000*}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------
set vvp [file join $root build model gf_model.vvp]

test model-ideal {an ideal channel gives 8 x 10 uA x R over both windows} -body {
    set results {}
    foreach ohm {417 21300} {
        lassign [model::model_run $vvp [file join $root model ideal.params] $ohm] second late
        set expected [expr {8 * 10e-6 * $ohm}]
        lappend results [near $second $expected [expr {1e-5 * $expected}]] \
                        [near $late $expected [expr {1e-5 * $expected}]]
    }
    set results
} -result {1 1 1 1}

test model-unordered {a table out of order stops the model} -body {
    model::model_run $vvp [file join $cases model_unordered.params] 417
} -returnCodes error -match glob -result {*exc_current: bad point 1*}

test model-no-table {a missing table stops the model} -body {
    model::model_run $vvp [file join $cases model_no_buffer.params] 417
} -returnCodes error -match glob -result {*buf_transfer: no table*}

test model-no-file {a missing parameter file stops the model} -body {
    model::model_run $vvp [file join $cases no_such.params] 417
} -returnCodes error -match glob -result {*cannot open*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
