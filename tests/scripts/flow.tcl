# ==============================================================================
# flow.tcl  tests of the flow script's report reading
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root scripts flow.tcl]

proc timing {folder args} {
    lmap corner $args {file join $::cases $folder timing_$corner.rpt}
}

proc route {folder} {
    flow::route_violations [file join $::cases $folder 5_route_drc.rpt] \
        [file join $::cases $folder 5_2_route.log]
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------
test slack-known {setup is worst at slow and hold at fast} -body {
    flow::worst_slacks [timing flow_known slow fast]
} -result {6248.0161 0.1556}

test slack-orders {the same worst slacks with the corners read the other way} -body {
    flow::worst_slacks [timing flow_known fast slow]
} -result {6248.0161 0.1556}

test slack-corner {one corner's own setup and hold slack} -body {
    flow::corner_slacks [lindex [timing flow_known slow] 0]
} -result {6248.0161 0.4413}

test slack-sign {negative slacks keep their sign and win} -body {
    list [flow::worst_slacks [timing flow_negative slow fast]] \
         [flow::worst_slacks [timing flow_negative fast slow]]
} -result {{-0.2500 -0.0300} {-0.2500 -0.0300}}

test slack-missing {a corner without its report stops the script} -body {
    flow::worst_slacks [timing flow_known slow typical]
} -returnCodes error -match glob -result {no timing report: *timing_typical.rpt}

test slack-garbled {a slack that is not a number stops the script} -body {
    flow::worst_slacks [timing flow_garbled slow]
} -returnCodes error -match glob -result {unparsed line in *: worst slack min INF}

test slack-unconstrained {a report without hold paths stops the script} -body {
    flow::worst_slacks [timing flow_unconstrained fast]
} -returnCodes error -match glob -result {no timed min path in *}

# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
test route-known {three violations listed and counted last} -body {
    route flow_known
} -result 3

test route-clean {an empty report after a last count of zero} -body {
    route flow_negative
} -result 0

test route-mismatch {a report that disagrees with the router's count stops the script} -body {
    route flow_route_mismatch
} -returnCodes error -match glob -result {*lists 3 violations, * counts 2}

test route-garbled {an unknown line in the report stops the script} -body {
    route flow_route_garbled
} -returnCodes error -match glob -result {unparsed line in *: violation: Short}

test route-count-garbled {a garbled count in the log stops the script} -body {
    route flow_count_garbled
} -returnCodes error -match glob -result {unparsed line in *Number of violations = 3 (of 50).}

test route-count-missing {a log without a final count stops the script} -body {
    route flow_count_missing
} -returnCodes error -match glob -result {no violation count in *}

test route-missing {a missing report stops the script} -body {
    route flow_unconstrained
} -returnCodes error -match glob -result {no route violation report: *}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
