#!/usr/bin/env tclsh
# ==============================================================================
# flow.tcl  sequencer through ORFS, timed and route-checked
# ==============================================================================
# Usage: tclsh scripts/flow.tcl ?RUN_FOLDER?
# The run folder defaults to $SIGNOFF_DIR, else build/flow. Any failed step
# or unread report exits 1 before a figure is printed.

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
    variable number {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$}

    proc read_lines {path what} {
        if {![file isfile $path]} {
            error "no $what: $path"
        }
        set handle [open $path]
        set lines [split [read -nonewline $handle] \n]
        close $handle
        return $lines
    }

    # Worst setup and hold slack of one corner's report, in ns
    proc corner_slacks {path} {
        variable number
        set slacks [dict create]
        set paths [dict create]
        foreach line [read_lines $path "timing report"] {
            if {[regexp {^Path Type: (max|min)$} $line -> kind]} {
                dict set paths $kind 1
            }
            if {![string match "worst slack*" $line]} {
                continue
            }
            if {![regexp {^worst slack (max|min) (\S+)$} $line -> kind value]
                    || ![regexp $number $value]} {
                error "unparsed line in $path: $line"
            }
            if {[dict exists $slacks $kind]} {
                error "two worst $kind slacks in $path"
            }
            dict set slacks $kind $value
        }
        foreach kind {max min} {
            if {![dict exists $slacks $kind]} {
                error "no worst $kind slack in $path"
            }
            if {![dict exists $paths $kind]} {
                error "no timed $kind path in $path"
            }
        }
        return [list [dict get $slacks max] [dict get $slacks min]]
    }

    # Worst setup and hold slack over the corners' reports
    proc worst_slacks {paths} {
        set setup {}
        set hold {}
        foreach path $paths {
            lassign [corner_slacks $path] max min
            lappend setup $max
            lappend hold $min
        }
        return [list [tcl::mathfunc::min {*}$setup] [tcl::mathfunc::min {*}$hold]]
    }

    # Violations listed by the detailed router, held to its last count
    proc route_violations {report log} {
        set listed 0
        foreach line [read_lines $report "route violation report"] {
            if {[regexp {^violation type: \S} $line]} {
                incr listed
            } elseif {![regexp {^(\s*|\s+srcs:.*|\s+bbox = .* on Layer \S+)$} $line]} {
                error "unparsed line in $report: $line"
            }
        }

        set counted {}
        foreach line [read_lines $log "route log"] {
            if {[string match "*DRT-0199*" $line]} {
                if {![regexp {DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $line -> counted]} {
                    error "unparsed line in $log: $line"
                }
            }
        }
        if {$counted eq ""} {
            error "no violation count in $log"
        }
        if {$counted != $listed} {
            error "$report lists $listed violations, $log counts $counted"
        }
        return $listed
    }

    # ------------------------------------------------------------------------
    # Flow and timing
    # ------------------------------------------------------------------------
    proc run {folder} {
        variable root
        variable corners
        if {![info exists ::env(FLOW_HOME)]} {
            error "FLOW_HOME is not set"
        }
        set flow_home $::env(FLOW_HOME)
        set work [file join $folder orfs]
        file delete -force $work
        file mkdir $work

        # Yosys's abc hangs where TERM is unset and TMPDIR is long, as it can
        # be in CI, so its temporary files go to /tmp.
        set ::env(TMPDIR) /tmp

        # At most two threads, the share of one worker on this machine
        set make [list make -C $flow_home \
            DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=2 finish]
        if {[catch {exec {*}$make > [file join $folder flow.log] 2>@1}]} {
            error "the flow failed, see [file join $folder flow.log]"
        }

        set results [file join $work results ihp-sg13g2 gf_seq base]
        set reports {}
        foreach {corner lib} $corners {
            set report [file join $folder timing_$corner.rpt]
            set ::env(SEQ_LIB)  [file join $flow_home platforms ihp-sg13g2 lib $lib]
            set ::env(SEQ_ODB)  [file join $results 6_final.odb]
            set ::env(SEQ_SPEF) [file join $results 6_final.spef]
            set ::env(SEQ_SDC)  [file join $root flow gf_seq.sdc]
            set timing [list openroad -no_init -no_splash -exit [file join $root flow timing.tcl]]
            if {[catch {exec {*}$timing > $report 2>@1}]} {
                error "timing at $corner failed, see $report"
            }
            lappend reports $report
        }

        lassign [worst_slacks $reports] setup hold
        set violations [route_violations \
            [file join $work reports ihp-sg13g2 gf_seq base 5_route_drc.rpt] \
            [file join $work logs ihp-sg13g2 gf_seq base 5_2_route.log]]
        return [list $setup $hold $violations]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 0} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        set folder [file join $flow::root build flow]
    }
    file mkdir $folder
    set folder [file normalize $folder]

    if {[catch {flow::run $folder} figures]} {
        puts stderr "flow: $figures"
        exit 1
    }
    lassign $figures setup hold violations
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
    puts "route_violations = $violations"
}
