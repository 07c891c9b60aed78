# ==============================================================================
# minutes.tcl  tests of the bench core-minutes table
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root scripts bench_minutes.tcl]

# One run folder with its deck started at 0 and its log written SECONDS later
proc run_folder {path seconds} {
    file mkdir $path
    set start 1700000000
    foreach {name offset} [list run.sp 0 run.log $seconds] {
        set handle [open [file join $path $name] w]
        puts $handle $name
        close $handle
        file mtime [file join $path $name] [expr {$start + $offset}]
    }
}

proc runs_of {folder spans} {
    file delete -force $folder
    dict for {path seconds} $spans {
        run_folder [file join $folder $path] $seconds
    }
    return $folder
}

test minutes-known {two benches, largest first, minutes summed over runs} -body {
    set folder [runs_of [makeDirectory known] {netdc/tt/417_pos 60 netdc/ss_cold/417_pos 120 chan/tt 30}]
    minutes::table $folder
} -result {{netdc 2 3.0} {chan 1 0.5}}

test minutes-swapped {the other bench larger, still largest first} -body {
    set folder [runs_of [makeDirectory swapped] {netdc/tt/417_pos 6 chan/tt 600 chan/ff_hot 60}]
    minutes::table $folder
} -result {{chan 2 11.0} {netdc 1 0.1}}

test minutes-no-log {a run that left no log fails} -body {
    set folder [runs_of [makeDirectory no_log] {chan/tt 30}]
    file delete [file join $folder chan tt run.log]
    minutes::table $folder
} -returnCodes error -match glob -result {run without a log*}

test minutes-reversed {a log older than its deck fails} -body {
    set folder [runs_of [makeDirectory reversed] {chan/tt -30}]
    minutes::table $folder
} -returnCodes error -match glob -result {log older than its deck*}

test minutes-missing {a missing folder fails} -body {
    minutes::table [file join [temporaryDirectory] no_such_folder]
} -returnCodes error -match glob -result {no run folder*}

test minutes-empty {a folder without runs fails} -body {
    minutes::table [makeDirectory empty]
} -returnCodes error -match glob -result {no ngspice run*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
