#!/usr/bin/env tclsh
# ==============================================================================
# channel_runs.tcl  one transient for each channel of a bench
# ==============================================================================
# Usage: tclsh scripts/channel_runs.tcl BENCH ?-drivers FILE?
# Run by signoff as a command bench, with SIGNOFF_DIR, SIGNOFF_HEADER and
# SIGNOFF_NETLIST set. Each case of the bench runs benches/BENCH.sp alone in
# its own folder, one after the other, and the case logs are joined into
# run.log for post.tcl. Any failed run stops the bench with exit 1.
# -drivers puts another file of the benches folder in place of drivers.spice,
# such as phases.spice for the 10 ns edges of doc/runs/edges.txt.

namespace eval runs {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable drivers drivers.spice

    # Cases of each bench, with the values of the deck's @key@ fields
    variable cases [dict create \
        edc {
            417_0   {rseg 417   dc_ea_p 0    dc_es_p 0}
            417_eap {rseg 417   dc_ea_p 0.2  dc_es_p 0}
            417_ean {rseg 417   dc_ea_p -0.2 dc_es_p 0}
            417_esp {rseg 417   dc_ea_p 0    dc_es_p 0.2}
            417_esn {rseg 417   dc_ea_p 0    dc_es_p -0.2}
            21k_0   {rseg 21300 dc_ea_p 0    dc_es_p 0}
            21k_eap {rseg 21300 dc_ea_p 0.2  dc_es_p 0}
            21k_ean {rseg 21300 dc_ea_p -0.2 dc_es_p 0}
            21k_esp {rseg 21300 dc_ea_p 0    dc_es_p 0.2}
            21k_esn {rseg 21300 dc_ea_p 0    dc_es_p -0.2}
        } \
        netdc {
            417_pos {rseg 417   dc_ea_p 0.2}
            417_neg {rseg 417   dc_ea_p -0.2}
            21k_pos {rseg 21300 dc_ea_p 0.2}
            21k_neg {rseg 21300 dc_ea_p -0.2}
        }]
}

proc runs::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Every .include is written out in place, because the run folder is not
# beside the bench and the sequencer model names its file under $ROOT.
proc runs::expand {path} {
    variable root
    variable drivers
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name]} {
            set name [string trim $name {"'}]
            if {[file tail $name] eq "drivers.spice"} {
                set name [file join [file dirname $name] $drivers]
            }
            lappend lines {*}[expand [file join [file dirname $path] $name]]
        } else {
            lappend lines [string map [list {$ROOT} $root] $line]
        }
    }
    return $lines
}

# Deck of one case: title, signoff's header and cells, then the bench
proc runs::deck {template tag values header netlist} {
    set lines [expand $template]
    set body [join [lrange $lines 1 end] \n]
    set fields [list @case@ $tag]
    dict for {key value} $values {
        lappend fields @$key@ $value
    }
    set body [string map $fields $body]
    if {[regexp {@\w+@} $body field]} {
        error "no value for $field in case $tag"
    }
    return "[lindex $lines 0], case $tag\n.include $header\n.include $netlist\n$body\n"
}

# A log is kept only when ngspice ran the whole transient
proc runs::check_log {path tag} {
    if {![file readable $path]} {
        error "case $tag left no log"
    }
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {timestep too small|simulation\(s\) aborted|^\s*error} $line]} {
            error "case $tag: [string trim $line]"
        }
    }
}

proc runs::ngspice {folder deck} {
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set old [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $old
    return [list $status $message]
}

# The deck again with the time step and the largest step of its transient
# halved
proc runs::finer_deck {deck} {
    set pattern {(?n)^(tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)}
    if {![regexp $pattern $deck -> head step middle largest]} {
        error "no transient with a largest step in the deck"
    }
    set step [format %.6g [expr {[spice_number $step] / 2.0}]]
    set largest [format %.6g [expr {[spice_number $largest] / 2.0}]]
    return [regsub $pattern $deck "\\1$step\\3$largest"]
}

proc runs::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {$suffix ne "" && [string match $name* $suffix]} {
            return [expr {$mantissa * $scale}]
        }
    }
    if {$suffix ne "" && $suffix ne "s"} {
        error "not a number: $text"
    }
    return [expr {double($mantissa)}]
}

proc runs::stopped {path} {
    return [regexp -nocase {timestep too small} [read_text $path]]
}

# A case that stops with a time step too small runs once more with half the
# step. Such stops come at latch turns near phase edges and move with the
# step history, and the finer step only adds accuracy. The stopped run is
# kept beside the case as stopped.sp and stopped.log.
proc runs::run_case {folder deck tag} {
    file mkdir $folder
    lassign [ngspice $folder $deck] status message
    set log [file join $folder run.log]
    if {[file readable $log] && [stopped $log]} {
        file rename -force $log [file join $folder stopped.log]
        file rename -force [file join $folder run.sp] [file join $folder stopped.sp]
        lassign [ngspice $folder [finer_deck $deck]] status message
    }
    check_log $log $tag
    if {$status} {
        error "case $tag: ngspice: $message"
    }
}

proc runs::join_logs {folder tags} {
    set text {}
    foreach tag $tags {
        set path [file join $folder $tag run.log]
        check_log $path $tag
        append text "* case $tag\n" [read_text $path]
    }
    set handle [open [file join $folder run.log] w]
    puts -nonewline $handle $text
    close $handle
}

proc runs::main {bench} {
    variable root
    variable cases
    global env
    if {![dict exists $cases $bench]} {
        error "no cases for bench $bench"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set template [file join $root benches $bench.sp]
    set tags [dict keys [dict get $cases $bench]]
    dict for {tag values} [dict get $cases $bench] {
        set deck [deck $template $tag $values $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)]
        run_case [file join $env(SIGNOFF_DIR) $tag] $deck $tag
    }
    join_logs $env(SIGNOFF_DIR) $tags
}

if {[info exists argv0] && [file tail $argv0] eq "channel_runs.tcl"} {
    if {[llength $argv] == 3 && [lindex $argv 1] eq "-drivers"} {
        set runs::drivers [lindex $argv 2]
    } elseif {[llength $argv] != 1} {
        puts stderr "usage: channel_runs.tcl BENCH ?-drivers FILE?"
        exit 2
    }
    if {[catch {runs::main [lindex $argv 0]} message]} {
        puts stderr "channel_runs.tcl: $message"
        exit 1
    }
}
