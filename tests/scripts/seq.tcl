# ==============================================================================
# seq.tcl  tests of the sequencer bench's log reading
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root scripts seq_bench.tcl]

proc read_case {case bench} {
    seq::read_log [seq::read_text [file join $::cases $case]] $bench
}

# ------------------------------------------------------------------------------
# Counts
# ------------------------------------------------------------------------------
test seq-known {a clean bench log gives no failures over its checks} -body {
    read_case seq_bench_known seq_bench
} -result {failures 0 19530}

test seq-failures {a failing bench keeps its count} -body {
    read_case seq_bench_failures seq_bench
} -result {failures 22 19530}

test seq-reset-known {a clean reset log gives no unknowns over its samples} -body {
    read_case seq_reset_known seq_reset
} -result {unknowns 0 2326}

test seq-reset-unknowns {unknown outputs keep their count} -body {
    read_case seq_reset_unknowns seq_reset
} -result {unknowns 2 2325}

# ------------------------------------------------------------------------------
# Logs that can't be read
# ------------------------------------------------------------------------------
test seq-no-marker {a log without its completion marker is refused} -body {
    read_case seq_bench_no_marker seq_bench
} -returnCodes error -match glob -result {*no completion marker*}

test seq-garbled {a count that is not a whole number is refused} -body {
    read_case seq_bench_garbled seq_bench
} -returnCodes error -match glob -result {*garbled failures count 'failures = 0x16'*}

test seq-negative {a negative count is refused} -body {
    seq::read_log "checks = 19530\nfailures = -1\nseq_bench complete\n" seq_bench
} -returnCodes error -match glob -result {*garbled failures count*}

test seq-few-checks {a run below the floor of checks is refused} -body {
    read_case seq_bench_few_checks seq_bench
} -returnCodes error -match glob -result {*1240 checks, below the floor of 15000*}

test seq-unlisted {failed checks under a count of 0 are refused} -body {
    read_case seq_bench_unlisted seq_bench
} -returnCodes error -match glob -result {*2 FAIL lines against a failures count of 0*}

test seq-model-error {a model that stops on its parameters is refused} -body {
    read_case seq_bench_model_error seq_bench
} -returnCodes error -match glob -result {*ERROR gf_model_table*}

test seq-twice {a count printed twice is refused} -body {
    read_case seq_reset_twice seq_reset
} -returnCodes error -match glob -result {*unknowns counted 2 times*}

test seq-late {a count after the completion marker is refused} -body {
    read_case seq_reset_late seq_reset
} -returnCodes error -match glob -result {*unknowns counted after the completion marker*}

test seq-other-bench {a reset log read as the bench is refused} -body {
    read_case seq_reset_known seq_bench
} -returnCodes error -match glob -result {*no completion marker*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
