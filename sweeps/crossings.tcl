#!/usr/bin/env tclsh
# ==============================================================================
# crossings.tcl  channel benches at the crossing corners, one record
# ==============================================================================
# Usage: tclsh sweeps/crossings.tcl ?-corners LIST? ?-benches LIST? ?-record FILE?
# Run from the project's root.

# The shortest bench of each block is startup for bias, retloop for exc,
# noise for amp, offset for demod and stab for buf. chan and noise run at
# every crossing as well.
set config    sweeps/crossings.toml
set output    build/crossings
set parallel  2
set corners   {ss_hot_high ff_hot_low ss_cold_passives ff_hot_passives}
set benches   {startup retloop stab offset noise chan}
set record    doc/runs/crossings.txt
set limits    signoff/gleanfront.limits.toml

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
set command_line {tclsh sweeps/crossings.tcl}
foreach argument $argv {
    append command_line [expr {[regexp {\s} $argument] ? " \"$argument\"" : " $argument"}]
}
foreach {option value} $argv {
    switch -- $option {
        -corners { set corners $value }
        -benches { set benches $value }
        -record  { set record $value }
        default {
            puts stderr "usage: tclsh sweeps/crossings.tcl ?-corners LIST? ?-benches LIST? ?-record FILE?"
            exit 2
        }
    }
}
if {[llength $argv] % 2 != 0 || [llength $corners] == 0 || [llength $benches] == 0} {
    puts stderr "crossings.tcl: give a value to each option and at least one corner and bench"
    exit 2
}
if {![file readable $config]} {
    puts stderr "crossings.tcl: no configuration at $config; run from the project's root"
    exit 2
}

# Stretch rows gate nothing, so a miss of one is listed apart.
proc stretch_rows {path} {
    set names {}
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name
        if {[regexp {^\s*stretch\s*=\s*true} $line]} {
            lappend names $name
        }
    }
    close $channel
    return $names
}
set stretch [stretch_rows $limits]

# ------------------------------------------------------------------------------
# Runs, two at a time
# ------------------------------------------------------------------------------
# Each run is nominal. Without --samples 0 signoff would run every mismatch
# sample of the rows that carry samples, eight at once.
set queue {}
foreach corner $corners {
    foreach bench $benches {
        lappend queue [list $corner $bench]
    }
}
set running 0
set results [dict create]

proc start_next {} {
    global queue running parallel config output
    while {$running < $parallel && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job corner bench
        set folder [file join $output $corner $bench]
        file delete -force $folder
        set arguments [list signoff sim $config $bench --corner $corner --samples 0 --out $folder]
        set pipe [open |[concat $arguments [list 2>@1]] r]
        fconfigure $pipe -blocking 0 -buffering line
        dict set ::results $job [dict create command [join $arguments] folder $folder \
                                              text "" start [clock milliseconds]]
        fileevent $pipe readable [list collect $pipe $job]
        incr running
        puts "started $corner $bench"
    }
}

proc collect {pipe job} {
    global running results
    set chunk [read $pipe]
    dict set results $job text "[dict get $results $job text]$chunk"
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [lindex [dict get $options -errorcode] 0]
        set status [expr {$code eq "CHILDSTATUS" ? [lindex [dict get $options -errorcode] 2] : 1}]
    }
    set seconds [expr {([clock milliseconds] - [dict get $results $job start]) / 1000.0}]
    dict set results $job status $status
    dict set results $job seconds $seconds
    incr running -1
    puts [format "finished %s %s, exit %d, %.0f s" {*}$job $status $seconds]
    start_next
    if {$running == 0} {
        set ::finished 1
    }
}

set started [clock seconds]
start_next
vwait finished

# ------------------------------------------------------------------------------
# Figures and failures of one run
# ------------------------------------------------------------------------------
# Every "name = number" line that the deck or its post script printed.
proc printed_figures {folder} {
    set lines {}
    foreach log [lsort [concat [glob -nocomplain [file join $folder spec * * run.log]] \
                               [glob -nocomplain [file join $folder spec * * post.log]]]] {
        set channel [open $log r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
                lappend lines [format "%-22s %s" $name $value]
            }
        }
        close $channel
    }
    return $lines
}

# A run fails when signoff exits non-zero, prints an error, or reports a row
# that is not stretch as anything but met or measured.
proc run_failures {result} {
    global stretch
    set failures {}
    set misses {}
    if {[dict get $result status] != 0} {
        lappend failures "signoff exited with [dict get $result status]"
    }
    foreach line [split [dict get $result text] \n] {
        if {[regexp {^row (\S+), (met|measured)\M} $line]} continue
        if {[regexp {^row (\S+),} $line -> row] && $row in $stretch} {
            lappend misses [string trim $line]
        } elseif {[regexp {^row } $line] || [regexp -nocase {error|exited with|timed out} $line]} {
            lappend failures [string trim $line]
        }
    }
    if {[string trim [dict get $result text]] eq ""} {
        lappend failures "signoff printed nothing"
    }
    return [list $failures $misses]
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
set text {}
lappend text "gleanfront crossing runs" ""
lappend text "Command:  $command_line"
lappend text "Started:  [clock format $started -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
lappend text "Took:     [expr {([clock seconds] - $started + 30) / 60}] min, $parallel runs at a time"
lappend text "Config:   $config"
lappend text "Corners:  $corners"
lappend text "Benches:  $benches"
lappend text "" "Corners as declared in $config:" ""
set channel [open $config r]
set inside 0
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq {[[corner]]}} { set inside 1 }
    if {$inside && [string trim $line] eq ""} { set inside 0; lappend text "" }
    if {$inside} { lappend text "    $line" }
}
close $channel

set failed {}
set stretch_misses {}
foreach job [dict keys $results] {
    set result [dict get $results $job]
    lassign [run_failures $result] failures misses
    set verdict [expr {[llength $failures] ? "FAILED" : "passed"}]
    foreach failure $failures {
        lappend failed "[join $job { }]: $failure"
    }
    foreach miss $misses {
        lappend stretch_misses "[join $job { }]: $miss"
    }
    lappend text [format "%s %s %s: %s, %.0f s" [string repeat = 3] {*}$job $verdict [dict get $result seconds]]
    lappend text "    [dict get $result command]"
    foreach line [split [string trimright [dict get $result text]] \n] {
        lappend text "    | $line"
    }
    foreach line [printed_figures [dict get $result folder]] {
        lappend text "    $line"
    }
    lappend text ""
}

foreach {title entries} [list Failures $failed "Stretch rows missed" $stretch_misses] {
    lappend text $title ""
    if {[llength $entries] == 0} {
        lappend text "    none"
    }
    foreach entry $entries {
        lappend text "    $entry"
    }
    lappend text ""
}

file mkdir [file dirname $record]
set channel [open $record w]
puts $channel [join $text \n]
close $channel
puts "record written to $record, [llength $failed] failures in [dict size $results] runs"
exit [expr {[llength $failed] > 0}]
