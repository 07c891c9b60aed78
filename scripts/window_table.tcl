#!/usr/bin/env tclsh
# ==============================================================================
# window_table.tcl  channel rows over both measurement windows
# ==============================================================================
# Usage: tclsh scripts/window_table.tcl SPEC_FOLDER
# SPEC_FOLDER is spec/ of a signoff run of the channel. Every channel bench
# prints each figure over the third and fourth periods and again over the
# second period with the suffix _p2. Each row is printed as a Markdown table
# row with the two windows side by side at each corner, mismatch rows as the
# same statistic as signoff takes.

namespace eval window {
    variable corners {tt ss_cold ff_hot}

    # row bench figure statistic
    variable rows {
        full_scale            chan   fs_v       single
        transimpedance        chan   tz_norm    single
        supply_current        chan   idd_ua     single
        linearity             chan   lin_pct    single
        exc_source_node       chan   src_max_v  single
        driven_terminal       chan   drv_max_v  single
        dummy_node            chan   dum_max_v  single
        electrode_dc          edc    shift_pct  single
        driven_terminal_edc   edc    drv_max_v  single
        dummy_node_edc        edc    dum_max_v  single
        net_dc_current        netdc  idc_na     range
        driven_terminal_netdc netdc  drv_max_v  single
        dummy_node_netdc      netdc  dum_max_v  single
        offset                offset vos_mv     3sigma
        model_agreement       model  agree_pct  single
    }
}

# Figures printed by a bench's post script or command, as a dict
proc window::read_figures {folder} {
    foreach name {post.log command.log} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            set handle [open $path r]
            set text [read $handle]
            close $handle
            set figures [dict create]
            foreach line [split $text \n] {
                if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
                    if {![string is double -strict $value]} {
                        error "value of $figure is not a number in $path"
                    }
                    dict set figures $figure $value
                }
            }
            return $figures
        }
    }
    error "no figures in $folder"
}

# Run folders of a bench at a corner: the mismatch samples for a statistic
# over samples, the nominal run for a single value
proc window::run_folders {bench_folder corner kind} {
    if {$kind eq "single"} {
        set plain [file join $bench_folder $corner]
        return [expr {[file isdirectory $plain] ? [list $plain] : {}}]
    }
    return [lsort -dictionary [glob -nocomplain -types d -directory $bench_folder ${corner}_sample_*]]
}

proc window::statistic {kind values} {
    set count [llength $values]
    switch -- $kind {
        single {
            if {$count != 1} {
                error "one value expected, found $count"
            }
            return [format %.4g [lindex $values 0]]
        }
        range {
            set low [tcl::mathfunc::min {*}$values]
            set high [tcl::mathfunc::max {*}$values]
            return [format "%.4g to %.4g" $low $high]
        }
        3sigma {
            if {$count < 2} {
                error "a standard deviation needs two samples"
            }
            set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
            set squares 0.0
            foreach value $values {
                set squares [expr {$squares + ($value - $mean) ** 2}]
            }
            set sigma [expr {sqrt($squares / ($count - 1))}]
            return [format "%.4g to %.4g" [expr {$mean - 3 * $sigma}] [expr {$mean + 3 * $sigma}]]
        }
    }
    error "unknown statistic $kind"
}

# {row corner late second} for every row and corner that was run
proc window::table {spec_folder} {
    variable corners
    variable rows
    if {![file isdirectory $spec_folder]} {
        error "no run folder at $spec_folder"
    }
    set result {}
    foreach {row bench figure kind} $rows {
        set bench_folder [file join $spec_folder $bench]
        if {![file isdirectory $bench_folder]} {
            error "bench $bench was not run"
        }
        foreach corner $corners {
            set folders [run_folders $bench_folder $corner $kind]
            if {$folders eq ""} {
                continue
            }
            set late {}
            set second {}
            foreach folder $folders {
                set figures [read_figures $folder]
                foreach {list name} [list late $figure second ${figure}_p2] {
                    if {![dict exists $figures $name]} {
                        error "$name is missing in $folder"
                    }
                    lappend $list [dict get $figures $name]
                }
            }
            lappend result [list $row $corner [statistic $kind $late] [statistic $kind $second]]
        }
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "window_table.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: window_table.tcl SPEC_FOLDER"
        exit 2
    }
    if {[catch {window::table [lindex $argv 0]} rows]} {
        puts stderr "window_table.tcl: $rows"
        exit 1
    }
    set cells [dict create]
    foreach row $rows {
        lassign $row name corner late second
        dict set cells $name $corner "$late / $second"
    }
    puts "| Row | tt | ss_cold | ff_hot |"
    puts "|---|---|---|---|"
    dict for {name by_corner} $cells {
        set line "| $name |"
        foreach corner $window::corners {
            append line " [expr {[dict exists $by_corner $corner] ? [dict get $by_corner $corner] : {}}] |"
        }
        puts $line
    }
}
