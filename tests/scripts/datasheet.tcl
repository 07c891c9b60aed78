# ==============================================================================
# datasheet.tcl  tests of the characteristics table generator
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases tests/cases
set output build/tests/datasheet_table.rst
cd $root
file mkdir [file dirname $output]

# The generator on the known channel configuration with the channel values of
# the folder given, and the known core. Returns the written file, or the
# generator's message as an error.
proc generate {channel_run {core_run tests/cases/datasheet_known/core}} {
    set command [list [info nameofexecutable] scripts/datasheet_table.tcl $::output \
        tests/cases/datasheet_known/chan.toml $channel_run "transistors, core extracted" \
        tests/cases/datasheet_known/core.toml $core_run "extracted core"]
    file delete $::output
    if {[catch {exec {*}$command 2>@1} message]} {
        return -code error $message
    }
    set channel [open $::output r]
    set text [read $channel]
    close $channel
    return $text
}

# Cells of one row of a written table, split at the column rule.
proc cells {text name} {
    set lines [split $text \n]
    set rule [lsearch -inline -regexp $lines {^=+  }]
    set starts {}
    set position 0
    foreach run [regexp -all -inline {=+} $rule] {
        set position [string first $run $rule $position]
        lappend starts $position
        incr position [string length $run]
    }
    lappend starts 10000
    foreach line $lines {
        if {[lindex [split $line] 0] ne $name} continue
        set result {}
        foreach start [lrange $starts 0 end-1] stop [lrange $starts 1 end] {
            lappend result [string trim [string range $line $start [expr {$stop - 1}]]]
        }
        return $result
    }
    error "no row $name"
}

# ------------------------------------------------------------------------------
# Known table
# ------------------------------------------------------------------------------
test table-known {known values give the known table} -body {
    set channel [open tests/cases/datasheet_known/expected.rst r]
    set expected [read $channel]
    close $channel
    expr {[generate tests/cases/datasheet_known/chan] eq $expected}
} -result 1

test table-generated {the file says it is generated and by what} -body {
    set lines [split [generate tests/cases/datasheet_known/chan] \n]
    list [string match {.. Generated file*scripts/datasheet_table.tcl*} [lindex $lines 0]] \
         [string match {..   tclsh scripts/datasheet_table.tcl build/tests/*} [lindex $lines 2]]
} -result {1 1}

test table-single {one value a corner, its limit and source} -body {
    cells [generate tests/cases/datasheet_known/chan] linearity
} -result {linearity chan.lin_pct {at most 0.1 % FS} 0.001425 0.0022 0.0014 {transistors, core extracted}}

test table-not-judged {a row judged at tt alone is blank at the other corners} -body {
    cells [generate tests/cases/datasheet_known/chan] full_scale
} -result {full_scale chan.fs_v {1.53 to 1.87 V} 1.725 {} {} {transistors, core extracted}}

test table-not-measured {a row without values reads not measured, never zero} -body {
    set text [generate tests/cases/datasheet_known/chan]
    list [cells $text model_nonlinearity] [lrange [cells $text return_loop] 3 5] \
         [cells $text flow_setup_slack]
} -result {{model_nonlinearity model.inl_pct {at most 0.05 % FS} {not measured} {not measured} {not measured} model} {96.8 97.1 {not measured}} {flow_setup_slack flow.setup_slack_ns {at least 0 ns} {not measured} {} {} {routed layout}}}

test table-zero {a measured zero stays zero} -body {
    cells [generate tests/cases/datasheet_known/chan] sequencer_bench
} -result {sequencer_bench seq.failures {at most 0} 0 {} {} RTL}

test table-stretch {a stretch row is marked at its limit} -body {
    lindex [cells [generate tests/cases/datasheet_known/chan] noise_stretch] 2
} -result {at most 15 nV/rtHz, stretch}

test table-core {the core's row comes from its own configuration} -body {
    cells [generate tests/cases/datasheet_known/chan] noise_extracted
} -result {noise_extracted noise.vn_nv {at most 25 nV/rtHz} 19.27 17.55 22.27 {extracted core}}

# ------------------------------------------------------------------------------
# Mismatch ranges
# ------------------------------------------------------------------------------
test table-samples {samples give their range, with the sign kept} -body {
    cells [generate tests/cases/datasheet_known/chan] net_dc_current
} -result {net_dc_current netdc.idc_na {at most 10 nA, 3 samples} {1.14 to 3.26} {1.79 to 3.43} {-2.06 to 2.81} {transistors, core extracted}}

test table-samples-swapped {the same range from the samples in the other order} -body {
    set text [generate tests/cases/datasheet_swapped]
    list [lrange [cells $text net_dc_current] 3 5] [lrange [cells $text offset] 2 3]
} -result {{{1.14 to 3.26} {1.79 to 3.43} {-2.06 to 2.81}} {{-1.2 to 1.2 mV, 3 sigma of 30 samples} {-0.76 to 0.88}}}

test table-statistic {a 3 sigma row shows both ends} -body {
    lrange [cells [generate tests/cases/datasheet_known/chan] offset] 2 3
} -result {{-1.2 to 1.2 mV, 3 sigma of 30 samples} {-0.76 to 0.88}}

# ------------------------------------------------------------------------------
# Inputs that stop the generator
# ------------------------------------------------------------------------------
test table-missing {a run without values stops the generator} -body {
    generate tests/cases/no_such_run
} -returnCodes error -match glob -result {*no values file at tests/cases/no_such_run/spec/values.csv*}

test table-garbled {a value that is not a number stops the generator} -body {
    generate tests/cases/datasheet_known/chan tests/cases/datasheet_garbled
} -returnCodes error -match glob -result {*line 3: value of noise_extracted is not a number: 17.5S*}

test table-fields {a line short of a field stops the generator} -body {
    generate tests/cases/datasheet_known/chan tests/cases/datasheet_fields
} -returnCodes error -match glob -result {*line 3: 4 fields in place of 5*}

test table-unknown-row {a value of a row the configuration lacks stops the generator} -body {
    generate tests/cases/datasheet_known/chan tests/cases/datasheet_unknown_row
} -returnCodes error -match glob -result {*row noise_schematic*}

test table-unjudged {a value at a corner where the row is not judged stops the generator} -body {
    generate tests/cases/datasheet_unjudged
} -returnCodes error -match glob -result {*full_scale has a value at ss_cold*}

test table-no-file-left {a stopped generator writes no table} -body {
    catch {generate tests/cases/no_such_run}
    file exists $output
} -result 0

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
