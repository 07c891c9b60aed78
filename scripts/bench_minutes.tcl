#!/usr/bin/env tclsh
# ==============================================================================
# bench_minutes.tcl  core-minutes of each bench of a sign-off run
# ==============================================================================
# Usage: tclsh scripts/bench_minutes.tcl FOLDER
# FOLDER holds one subfolder a bench, as spec/ of a signoff run does. Every
# ngspice run below it left run.sp when it started and run.log when it
# ended, and each runs on one core, so the time between the two is its
# core time.

namespace eval minutes {}

# Seconds of every run below a folder: {count seconds}
proc minutes::bench_seconds {folder} {
    set count 0
    set seconds 0
    foreach deck [minutes::decks $folder] {
        set log [file join [file dirname $deck] run.log]
        if {![file exists $log]} {
            error "run without a log: [file dirname $deck]"
        }
        set span [expr {[file mtime $log] - [file mtime $deck]}]
        if {$span < 0} {
            error "log older than its deck: [file dirname $deck]"
        }
        incr count
        incr seconds $span
    }
    return [list $count $seconds]
}

proc minutes::decks {folder} {
    set found [glob -nocomplain -types f -directory $folder run.sp]
    foreach child [lsort [glob -nocomplain -types d -directory $folder *]] {
        lappend found {*}[minutes::decks $child]
    }
    return $found
}

# One row a bench: {bench runs core_minutes}, largest first
proc minutes::table {folder} {
    if {![file isdirectory $folder]} {
        error "no run folder at $folder"
    }
    set rows {}
    foreach bench [glob -nocomplain -types d -tails -directory $folder *] {
        lassign [bench_seconds [file join $folder $bench]] count seconds
        if {$count > 0} {
            lappend rows [list $bench $count [expr {$seconds / 60.0}]]
        }
    }
    if {$rows eq ""} {
        error "no ngspice run below $folder"
    }
    return [lsort -real -decreasing -index 2 $rows]
}

if {[info exists argv0] && [file tail $argv0] eq "bench_minutes.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: bench_minutes.tcl FOLDER"
        exit 2
    }
    if {[catch {minutes::table [lindex $argv 0]} rows]} {
        puts stderr "bench_minutes.tcl: $rows"
        exit 1
    }
    set total 0.0
    foreach row $rows {
        lassign $row bench count core_minutes
        puts [format "| %-10s | %5d | %8.1f |" $bench $count $core_minutes]
        set total [expr {$total + $core_minutes}]
    }
    puts [format "| %-10s | %5s | %8.1f |" total "" $total]
}
