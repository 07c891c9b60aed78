#!/usr/bin/env tclsh
# ==============================================================================
# datasheet_table.tcl  characteristics table from signoff values
# ==============================================================================
# Usage: tclsh scripts/datasheet_table.tcl OUT.rst CONFIG RUN SOURCE ?CONFIG RUN SOURCE ...?
# Run from the project's root, where the configurations' paths start. RUN is
# the folder of a signoff run or sim of CONFIG, and SOURCE names where its
# transistor figures come from.

package require csv
package require json

namespace eval datasheet {
    # Benches that are not transistor simulations
    variable bench_sources {model model seq RTL flow {routed layout}}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------
# Python's tomllib reads the TOML and hands it over as JSON.
proc datasheet::read_toml {path} {
    if {![file readable $path]} {
        error "no configuration at $path"
    }
    set script {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))}
    if {[catch {exec python3 -c $script $path 2>@1} text]} {
        error "unreadable configuration $path: [lindex [split [string trim $text] \n] end]"
    }
    return [json::json2dict $text]
}

# Corner names and [[spec]] rows of a configuration, included files first.
proc datasheet::read_config {path} {
    set config [read_toml $path]
    set corners {}
    set rows {}
    if {[dict exists $config include]} {
        foreach included [dict get $config include] {
            lassign [read_config $included] more_corners more_rows
            lappend corners {*}$more_corners
            lappend rows {*}$more_rows
        }
    }
    if {[dict exists $config corner]} {
        foreach corner [dict get $config corner] {
            lappend corners [dict get $corner name]
        }
    }
    if {[dict exists $config spec]} {
        foreach row [dict get $config spec] {
            foreach key {name figure} {
                if {![dict exists $row $key]} {
                    error "a \[\[spec\]\] row of $path has no $key"
                }
            }
            lappend rows $row
        }
    }
    return [list $corners $rows]
}

# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------
# values.csv holds row,where,value,unit,netlist, one line a value. where
# starts with the corner and may go on with conditions or a sample.
proc datasheet::read_values {folder} {
    variable number
    set path [file join $folder spec values.csv]
    if {![file readable $path]} {
        error "no values file at $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        error "$path does not start with the header row,where,value,unit,netlist"
    }
    set values [dict create]
    set index 1
    foreach line [lrange $lines 1 end] {
        incr index
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5} {
            error "$path line $index: [llength $fields] fields in place of 5"
        }
        lassign $fields row where value unit
        if {![regexp $number $value]} {
            error "$path line $index: value of $row is not a number: $value"
        }
        if {![regexp {^([^\s,]+)} $where -> corner]} {
            error "$path line $index: no corner in '$where'"
        }
        dict lappend values $row [list $corner $value $unit]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Cells of the table
# ------------------------------------------------------------------------------
proc datasheet::limit_text {row} {
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {$has_min && $has_max} {
        set text "[dict get $row min] to [dict get $row max]"
    } elseif {$has_max} {
        set text "at most [dict get $row max]"
    } elseif {$has_min} {
        set text "at least [dict get $row min]"
    } else {
        error "row [dict get $row name] has neither min nor max"
    }
    if {$unit ne ""} {
        append text " $unit"
    }
    if {[dict exists $row samples]} {
        set samples [dict get $row samples]
        set statistic [expr {[dict exists $row statistic] ? [dict get $row statistic] : "worst"}]
        if {$statistic eq "worst"} {
            append text ", $samples samples"
        } else {
            append text ", [string map {3sigma {3 sigma}} $statistic] of $samples samples"
        }
    }
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        append text ", stretch"
    }
    return $text
}

# One value, or the range of several (samples, conditions, a statistic's ends).
proc datasheet::value_text {numbers} {
    if {[llength $numbers] == 0} {
        return "not measured"
    }
    set sorted [lsort -real $numbers]
    set low [format %.4g [lindex $sorted 0]]
    set high [format %.4g [lindex $sorted end]]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

proc datasheet::source_text {row label} {
    variable bench_sources
    set bench [lindex [split [dict get $row figure] .] 0]
    if {[dict exists $bench_sources $bench]} {
        return [dict get $bench_sources $bench]
    }
    return $label
}

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
# Rows of the table, a list of cells each, under their header. A corner where
# a row is not judged stays blank, and a judged corner without a value reads
# "not measured".
proc datasheet::table {sets} {
    set corners {}
    set configs {}
    foreach {config folder label} $sets {
        lassign [read_config $config] config_corners rows
        foreach corner $config_corners {
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
        lappend configs $config $config_corners $rows [read_values $folder] $label
    }

    set table [list [list Row Figure Limit {*}$corners Source]]
    foreach {config config_corners rows values label} $configs {
        set names {}
        foreach row $rows {
            set name [dict get $row name]
            if {$name in $names} {
                error "row $name is given twice in $config"
            }
            lappend names $name
        }
        dict for {name found} $values {
            if {$name ni $names} {
                error "values name a row $name that $config does not have"
            }
        }

        foreach row $rows {
            set name [dict get $row name]
            # A mismatch row without corners runs at the typical corner alone.
            if {[dict exists $row corners]} {
                set judged [dict get $row corners]
            } elseif {[dict exists $row samples]} {
                set judged [lrange $config_corners 0 0]
            } else {
                set judged $config_corners
            }
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            set by_corner [dict create]
            if {[dict exists $values $name]} {
                foreach entry [dict get $values $name] {
                    lassign $entry corner value value_unit
                    if {$corner ni $judged} {
                        error "row $name has a value at $corner, where it is not judged"
                    }
                    if {$value_unit ne $unit} {
                        error "row $name is in '$value_unit' in the values and in '$unit' in $config"
                    }
                    dict lappend by_corner $corner $value
                }
            }
            set cells [list $name [dict get $row figure] [limit_text $row]]
            foreach corner $corners {
                if {$corner ni $judged} {
                    lappend cells ""
                } elseif {[dict exists $by_corner $corner]} {
                    lappend cells [value_text [dict get $by_corner $corner]]
                } else {
                    lappend cells [value_text {}]
                }
            }
            lappend cells [source_text $row $label]
            lappend table $cells
        }
    }
    return $table
}

# reStructuredText simple table, columns two spaces apart.
proc datasheet::rst_table {table} {
    set widths {}
    foreach cell [lindex $table 0] {
        lappend widths 0
    }
    foreach cells $table {
        set column 0
        foreach cell $cells {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]

    set lines [list $rule]
    set first 1
    foreach cells $table {
        set padded {}
        foreach cell $cells width $widths {
            lappend padded [format %-*s $width $cell]
        }
        lappend lines [string trimright [join $padded "  "]]
        if {$first} {
            lappend lines $rule
            set first 0
        }
    }
    lappend lines $rule
    return [join $lines \n]
}

proc datasheet::shell_words {words} {
    set quoted {}
    foreach word $words {
        if {[regexp {[^-A-Za-z0-9_./=]} $word]} {
            lappend quoted "\"$word\""
        } else {
            lappend quoted $word
        }
    }
    return [join $quoted " "]
}

proc datasheet::write {output sets} {
    set table [rst_table [table $sets]]
    set command [shell_words [list tclsh scripts/datasheet_table.tcl $output {*}$sets]]
    set text [join [list \
        ".. Generated file, written by scripts/datasheet_table.tcl (make datasheet)" \
        ".. and not edited by hand. Command:" \
        "..   $command" \
        "" \
        $table] \n]
    set channel [open $output w]
    puts $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    set sets [lrange $argv 1 end]
    if {[llength $argv] < 4 || [llength $sets] % 3 != 0} {
        puts stderr "usage: datasheet_table.tcl OUT.rst CONFIG RUN SOURCE ?CONFIG RUN SOURCE ...?"
        exit 2
    }
    if {[catch {datasheet::write [lindex $argv 0] $sets} message]} {
        puts stderr "datasheet_table.tcl: $message"
        exit 1
    }
}
