# ==============================================================================
# records.tcl  tests of the model records' calibration and spectrum
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root sweeps model_records.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------
test records-calibrate {gain, offset and the residual of a bowed middle point} -body {
    lassign [records::calibrate {{21300 1.705} {417 0.034} {5000 0.402}}] gain offset residuals
    set expected_gain [expr {(1.705 - 0.034) / (21300 - 417)}]
    set expected_mid [expr {(0.402 - (0.034 + $expected_gain * (5000 - 417))) / 1.705 * 100}]
    list [near $gain $expected_gain 1e-15] \
         [near $offset [expr {0.034 - $expected_gain * 417}] 1e-12] \
         [near [lindex $residuals 0] 0 1e-12] [near [lindex $residuals 1] $expected_mid 1e-9] \
         [near [lindex $residuals 2] 0 1e-12]
} -result {1 1 1 1 1}

test records-calibrate-inverted {an inverted channel keeps the sign of its bow} -body {
    lassign [records::calibrate {{417 -0.034} {5000 -0.402} {21300 -1.705}}] gain offset residuals
    list [expr {$gain < 0}] [expr {[lindex $residuals 1] < 0}]
} -result {1 1}

test records-calibrate-flat {no span is an error} -body {
    records::calibrate {{417 0.0} {417 0.0}}
} -returnCodes error -match glob -result {*no span*}

test records-transfer {model points only, rising in resistance} -body {
    set rows [records::read_transfer [file join $cases records_known transfer.dat]]
    list [llength $rows] [lindex $rows 0 1] [lindex $rows end 1]
} -result {3 416.666667 21276.5957}

test records-transfer-garbled {a garbled value is an error} -body {
    records::read_transfer [file join $cases records_garbled.dat]
} -returnCodes error -match glob -result {*not a number*}

test records-transfer-missing {a missing file is an error} -body {
    records::read_transfer [file join $cases no_such.dat]
} -returnCodes error -match glob -result {*no transfer file*}

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
proc tone_samples {count periods dc components} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set value $dc
        foreach {harmonic amplitude} $components {
            set value [expr {$value + $amplitude * sin(2 * acos(-1) * $harmonic * $periods * $index / $count)}]
        }
        lappend samples $value
    }
    return $samples
}

test records-harmonics {DC and two harmonics of known amplitude} -body {
    set amplitudes [records::harmonics [tone_samples 256 4 1.7 {2 0.01 3 0.002}] 4 5]
    list [near [lindex $amplitudes 0] 1.7 1e-12] [near [lindex $amplitudes 1] 0 1e-12] \
         [near [lindex $amplitudes 2] 0.01 1e-12] [near [lindex $amplitudes 3] 0.002 1e-12]
} -result {1 1 1 1}

test records-largest {the larger harmonic is found in either order} -body {
    list [records::largest_harmonic {1.7 0.001 0.01 0.002}] [records::largest_harmonic {1.7 0.01 0.001 0.002}]
} -result {2 1}

test records-not-power {a sample count that is no power of two is an error} -body {
    records::harmonics [lrepeat 100 1.0] 4 3
} -returnCodes error -match glob -result {*not a power of two*}

test records-samples-garbled {a sample file with a garbled row is an error} -body {
    lindex [figures::read_columns [file join $cases records_garbled.dat] 2] 1
} -returnCodes error -match glob -result {*expected 2 columns*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
