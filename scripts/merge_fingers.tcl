# ==============================================================================
# merge_fingers.tcl  parallel MOS fingers of an extracted netlist merged
# ==============================================================================
# Usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice
#
# Magic extracts every finger as its own device and gives the whole diffusion
# area of a node to one of them, so its own merge (M=) multiplies that lump.
# Here fingers on the same nets and of the same size become one device with
# ng fingers, w their total and the areas and perimeters of each node summed.
# Magic writes the wiring capacitors in an order that changes from one
# extraction to the next, so they are written sorted and renumbered, and the
# same layout always gives the same netlist (the order of the matrix once
# decided whether a marginal operating point converged).
# pre_layout=0 turns off the kit's estimate of wiring fringe and overlap,
# which the extraction supplies.
# Every other line is copied unchanged.

proc number {text} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $text -> value suffix]} {
        error "not a number: $text"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix] || ![string is double -strict $value]} {
        error "not a number: $text"
    }
    return [expr {$value * [dict get $scale $suffix]}]
}

proc merge {lines} {
    set out {}
    set groups [dict create]
    set capacitors {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase {c*} [lindex $words 0]] && [llength $words] == 4} {
            if {[llength $capacitors] == 0} {
                lappend out [list capacitors {}]
            }
            lappend capacitors [list {*}[lsort [lrange $words 1 2]] [lindex $words 3]]
            continue
        }
        if {![string match -nocase {x*} [lindex $words 0]] || [llength $words] < 7
            || ![string match -nocase {sg13_*mos} [lindex $words 5]]} {
            lappend out [list line $line]
            continue
        }
        lassign $words name drain gate source bulk model
        set params [dict create]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                error "unparsed device parameter '$word' in: $line"
            }
            dict set params [string tolower $key] $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $params $key]} { error "no $key in: $line" }
        }
        if {[dict exists $params m] || [dict exists $params ng]} {
            error "already merged: $line"
        }
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk $pair [dict get $params w] [dict get $params l]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain source $source \
                gate $gate bulk $bulk model $model w [number [dict get $params w]] \
                l [dict get $params l] count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend out [list group $key]
        }
        set group [dict get $groups $key]
        if {$drain eq [dict get $group drain]} {
            set sides {ad as pd ps}
        } else {
            set sides {as ad ps pd}
        }
        foreach param {ad as pd ps} side $sides {
            dict set group $side [expr {[dict get $group $side] + [number [dict get $params $param]]}]
        }
        dict incr group count
        dict set groups $key $group
    }

    set text {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend text $value
            continue
        }
        if {$kind eq "capacitors"} {
            set index 0
            foreach capacitor [lsort $capacitors] {
                lappend text "C$index [join $capacitor { }]"
                incr index
            }
            continue
        }
        set group [dict get $groups $value]
        dict with group {
            lappend text [format "%s %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu pre_layout=0" \
                $name $drain $gate $source $bulk $model [expr {$w * $count * 1e6}] $l $count \
                [expr {$ad * 1e12}] [expr {$as * 1e12}] [expr {$pd * 1e6}] [expr {$ps * 1e6}]]
        }
    }
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    set handle [open [lindex $argv 0]]
    set lines [split [read -nonewline $handle] \n]
    close $handle
    set handle [open [lindex $argv 1] w]
    puts $handle [join [merge $lines] \n]
    close $handle
}
