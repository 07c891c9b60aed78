#!/usr/bin/env tclsh
# ==============================================================================
# seq_bench.tcl  sequencer bench and reset test in Icarus
# ==============================================================================
# Usage: tclsh scripts/seq_bench.tcl
# Run by signoff as a command bench, or by make seq. Works in $SIGNOFF_DIR,
# else in build/seq. A bench that fails to compile or run, or whose log can't
# be read in full, prints no figure and the script exits 1.

namespace eval seq {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Count printed as a figure, number of checks behind it, and the floor
    # under which a run is taken as cut short
    variable benches [dict create \
        seq_bench {figure failures tally checks  floor 15000 miss FAIL} \
        seq_reset {figure unknowns tally samples floor 1500  miss UNKNOWN}]
}

proc seq::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Log of one bench
# ------------------------------------------------------------------------------
# Returns the bench's figure and its number of checks. Each count must be
# printed once, as a whole number, ahead of the completion marker.
proc seq::count {lines name marker} {
    set found [lsearch -all -regexp $lines "^\\s*$name\\M"]
    if {[llength $found] == 0} {
        error "no $name count"
    }
    if {[llength $found] > 1} {
        error "$name counted [llength $found] times"
    }
    set line [lindex $lines [lindex $found 0]]
    if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" $line -> value]} {
        error "garbled $name count '$line'"
    }
    if {[lindex $found 0] > $marker} {
        error "$name counted after the completion marker"
    }
    return $value
}

proc seq::read_log {text bench} {
    variable benches
    set spec [dict get $benches $bench]
    set lines [split [string map {\r {}} $text] \n]

    foreach line $lines {
        if {[regexp {^\s*(ERROR|FATAL|Error|error)\M} $line]} {
            error "$bench: [string trim $line]"
        }
    }
    set marker [lsearch -all -exact $lines "$bench complete"]
    if {[llength $marker] != 1} {
        error "$bench: no completion marker"
    }

    set figure [dict get $spec figure]
    set tally [dict get $spec tally]
    if {[catch {
        set value [count $lines $figure $marker]
        set checks [count $lines $tally $marker]
    } message]} {
        error "$bench: $message"
    }
    if {$checks < [dict get $spec floor]} {
        error "$bench: $checks $tally, below the floor of [dict get $spec floor]"
    }
    set misses [llength [lsearch -all -regexp $lines "^[dict get $spec miss] "]]
    if {$misses > $value} {
        error "$bench: $misses [dict get $spec miss] lines against a $figure count of $value"
    }
    return [list $figure $value $checks]
}

# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
proc seq::sources {bench} {
    variable root
    set files [list [file join $root rtl gf_seq.sv]]
    foreach path [lsort [glob -directory [file join $root model] gf_model*.sv]] {
        if {[file tail $path] ne "gf_model_bench.sv"} {
            lappend files $path
        }
    }
    lappend files [file join $root benches $bench.sv]
    return $files
}

proc seq::run {folder bench} {
    variable root
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found on PATH"
        }
    }
    set image [file join $folder $bench.vvp]
    set log [file join $folder $bench.log]
    file delete $image $log
    if {[catch {exec iverilog -g2012 -I [file join $root tests rtl] -s $bench \
                     -o $image {*}[sources $bench] 2>@1} message]} {
        error "$bench: compile failed: $message"
    }
    set start [clock milliseconds]
    set status [catch {exec vvp -n $image +params=[file join $root model ideal.params] \
                           > $log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        error "$bench: vvp failed: $message"
    }
    return [list [read_log [read_text $log] $bench] $seconds]
}

proc seq::main {} {
    variable root
    variable benches
    global env
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build seq]
    }
    file mkdir $folder

    set status 0
    foreach bench [dict keys $benches] {
        if {[catch {run $folder $bench} result]} {
            puts stderr "seq_bench.tcl: $result"
            set status 1
            continue
        }
        lassign $result figures seconds
        lassign $figures figure value checks
        puts [format "%s: %d %s in %.1f s, log %s" $bench $checks \
                  [dict get $benches $bench tally] $seconds [file join $folder $bench.log]]
        puts "$figure = $value"
    }
    return $status
}

if {[info exists argv0] && [file tail $argv0] eq "seq_bench.tcl"} {
    if {[llength $argv] != 0} {
        puts stderr "usage: seq_bench.tcl"
        exit 2
    }
    exit [seq::main]
}
