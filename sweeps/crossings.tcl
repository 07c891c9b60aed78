#!/usr/bin/env tclsh
# ==============================================================================
# crossings.tcl  channel benches at the crossing corners, one record
# ==============================================================================
# Usage: tclsh sweeps/crossings.tcl ?-corners LIST? ?-benches LIST? ?-record FILE? ?-collect 1?
# Run from the project's root. -collect 1 runs nothing and writes the record
# from the run folders that are already there.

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
set collect   0

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------
set command_line {tclsh sweeps/crossings.tcl}
foreach argument $argv {
    if {[regexp {\s} $argument]} {
        append command_line " \"$argument\""
    } else {
        append command_line " $argument"
    }
}
foreach {option value} $argv {
    switch -- $option {
        -corners { set corners $value }
        -benches { set benches $value }
        -record  { set record $value }
        -collect { set collect $value }
        default {
            puts stderr "usage: tclsh sweeps/crossings.tcl ?-corners LIST? ?-benches LIST? ?-record FILE? ?-collect 1?"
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

# Stretch rows gate nothing, so a miss of one is listed apart. Rows that hold
# at the typical corner alone (full scale, supply current) are not judged at
# a crossing, because signoff sim would hold them to the typical limits there.
proc spec_rows {paths} {
    set rows [dict create]
    foreach path $paths {
        set channel [open $path r]
        set name ""
        foreach line [split [read $channel] \n] {
            if {[string trim $line] eq {[[spec]]}} { set name "" }
            if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
                dict set rows $name {about "" kind binding}
            }
            if {$name eq ""} continue
            regexp {^\s*about\s*=\s*"([^"]+)"} $line -> about
            if {[info exists about]} {
                dict set rows $name about $about
                unset about
            }
            if {[regexp {^\s*stretch\s*=\s*true} $line]} {
                dict set rows $name kind stretch
            }
            if {[regexp {^\s*corners\s*=\s*\[\s*"tt"\s*\]} $line]} {
                dict set rows $name kind typical
            }
        }
        close $channel
    }
    return $rows
}
set rows [spec_rows [list $limits signoff/gleanfront.toml]]

proc row_kind {key} {
    global rows
    dict for {name row} $rows {
        if {$key eq $name || $key eq [dict get $row about]} {
            return [dict get $row kind]
        }
    }
    return binding
}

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
    set folder [dict get $results $job folder]
    write_file [file join $folder signoff.txt] [dict get $results $job text]
    write_file [file join $folder exit.txt] [format "%d %.0f" $status $seconds]
    incr running -1
    puts [format "finished %s %s, exit %d, %.0f s" {*}$job $status $seconds]
    write_record
    start_next
    if {$running == 0} {
        set ::finished 1
    }
}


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
    set failures {}
    set misses {}
    if {[dict get $result status] != 0} {
        lappend failures "signoff exited with [dict get $result status]"
    }
    foreach line [split [dict get $result text] \n] {
        if {[regexp {^row (\S+), (met|measured)\M} $line]} continue
        if {[regexp {^row (\S+),} $line -> row] && [row_kind $row] eq "typical"} {
            continue
        } elseif {[regexp {^row (\S+),} $line -> row] && [row_kind $row] eq "stretch"} {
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
proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A run folder's own record: what signoff printed and its exit, or, for a
# folder from an interrupted sweep, only signoff's table of rows.
proc folder_result {folder} {
    set result [dict create folder $folder]
    if {[file exists [file join $folder exit.txt]]} {
        lassign [read_file [file join $folder exit.txt]] status seconds
        return [dict merge $result [dict create state finished status $status seconds $seconds \
            text [read_file [file join $folder signoff.txt]]]]
    }
    set table [file join $folder spec table.md]
    if {[file exists $table]} {
        return [dict merge $result [dict create state table text [read_file $table]]]
    }
    return [dict merge $result [dict create state missing text ""]]
}

# Failures and stretch misses of one run. In signoff's table a row is named
# by its description and its status is the last column.
proc table_failures {text} {
    set failures {}
    set misses {}
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] < 8 || [lindex $cells 0] in {Row ---}} continue
        set status [lindex $cells end]
        if {[regexp {^(met|measured)\M} $status]} continue
        set kind [row_kind [lindex $cells 0]]
        if {$kind eq "typical"} continue
        if {$kind eq "stretch"} {
            lappend misses "[lindex $cells 0]: $status"
        } else {
            lappend failures "[lindex $cells 0]: $status"
        }
    }
    return [list $failures $misses]
}

proc write_record {} {
    global command_line started parallel config corners benches record output
    set text {}
    lappend text "gleanfront crossing runs" ""
    lappend text "Command:  $command_line"
    lappend text "Written:  [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
    lappend text "Runs:     $parallel at a time, from $output"
    lappend text "Config:   $config"
    lappend text "Corners:  $corners"
    lappend text "Benches:  $benches"
    lappend text "" "Corners as declared in $config:" ""
    set inside 0
    foreach line [split [read_file $config] \n] {
        if {[string trim $line] eq {[[corner]]}} { set inside 1 }
        if {$inside && [string trim $line] eq ""} { set inside 0; lappend text "" }
        if {$inside} { lappend text "    $line" }
    }

    set failed {}
    set stretch_misses {}
    set unfinished {}
    foreach corner $corners {
        foreach bench $benches {
            set job [list $corner $bench]
            set result [folder_result [file join $output $corner $bench]]
            switch [dict get $result state] {
                finished {
                    lassign [run_failures $result] failures misses
                    set heading [format "exit %d, %.0f s" [dict get $result status] [dict get $result seconds]]
                }
                table {
                    lassign [table_failures [dict get $result text]] failures misses
                    set heading "signoff's table only, from a sweep that was stopped"
                }
                missing {
                    lappend unfinished [join $job { }]
                    lappend text "=== [join $job { }]: not run or not finished" ""
                    continue
                }
            }
            # A run whose rows carry samples judges nothing at --samples 0,
            # so its printed figures are the evidence that it ran.
            set figures [printed_figures [dict get $result folder]]
            if {[llength $figures] == 0} {
                lappend failures "no figure printed"
            }
            set verdict [expr {[llength $failures] ? "FAILED" : "passed"}]
            foreach failure $failures {
                lappend failed "[join $job { }]: $failure"
            }
            foreach miss $misses {
                lappend stretch_misses "[join $job { }]: $miss"
            }
            lappend text "=== [join $job { }]: $verdict ($heading)"
            foreach line [split [string trimright [dict get $result text]] \n] {
                lappend text "    | $line"
            }
            foreach line $figures {
                lappend text "    $line"
            }
            lappend text ""
        }
    }

    foreach {title entries} [list Failures $failed "Stretch rows missed" $stretch_misses \
                                  "Not run or not finished" $unfinished] {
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
    write_file $record "[join $text \n]\n"
    return [llength $failed]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
set started [clock seconds]
if {!$collect} {
    start_next
    vwait finished
}
set failures [write_record]
puts "record written to $record, $failures failures"
exit [expr {$failures > 0}]
