# ==============================================================================
# window.tcl  tests of the two-window table
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root scripts window_table.tcl]

proc row_of {rows name} {
    foreach row $rows {
        if {[lindex $row 0] eq $name} {
            return [lrange $row 1 end]
        }
    }
    error "no row $name"
}

# Copy of the known run folder with one file's text changed
proc changed_case {name path pattern replacement} {
    set folder [makeDirectory $name]
    file delete -force $folder
    file copy [file join $::cases window_known] $folder
    set handle [open [file join $folder $path] r]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder $path] w]
    puts -nonewline $handle [regsub -line $pattern $text $replacement]
    close $handle
    return $folder
}

test window-known {single rows read both windows of the nominal run} -body {
    set rows [window::table [file join $cases window_known]]
    list [row_of $rows full_scale] [row_of $rows model_agreement] [row_of $rows driven_terminal_netdc]
} -result {{tt 1.72 1.71} {tt 0.003 0.002} {tt 1.6 1.59}}

test window-range {net DC is the range over the samples, not the nominal run} -body {
    row_of [window::table [file join $cases window_known]] net_dc_current
} -result {tt {1 to 3} {4 to 6}}

test window-3sigma {offset is mean -+ 3 sigma of the samples} -body {
    row_of [window::table [file join $cases window_known]] offset
} -result {tt {-0.1 to 0.5} {-0.8 to 0.4}}

test window-range-orders {the range is the same in either order} -body {
    list [window::statistic range {-2.0 3.5 1.0}] [window::statistic range {3.5 1.0 -2.0}]
} -result {{-2 to 3.5} {-2 to 3.5}}

test window-missing-second {a figure without its second-period twin fails} -body {
    window::table [changed_case no_second chan/tt/post.log {^fs_v_p2 = .*$} {}]
} -returnCodes error -match glob -result {fs_v_p2 is missing*}

test window-garbled {a garbled figure fails} -body {
    window::table [changed_case garbled edc/tt/command.log {^shift_pct = .*$} {shift_pct = 0.0x36}]
} -returnCodes error -match glob -result {value of shift_pct is not a number*}

test window-no-bench {a bench that was not run fails} -body {
    set folder [changed_case no_bench chan/tt/post.log {^$} {}]
    file delete -force [file join $folder offset]
    window::table $folder
} -returnCodes error -match glob -result {bench offset was not run}

test window-one-sample {a standard deviation of one sample fails} -body {
    window::statistic 3sigma {0.1}
} -returnCodes error -match glob -result {*two samples}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
