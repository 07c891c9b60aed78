#!/usr/bin/env tclsh
# ==============================================================================
# model_records.tcl  long records of the real-number model
# ==============================================================================
# Usage: tclsh sweeps/model_records.tcl transfer|calibration|spectrum
# Run from the project's root. Each record fits the model at its corners
# through sweeps/model.toml and writes doc/runs/RECORD.txt, failures too.

package require math::fourier
source [file join [file dirname [info script]] .. scripts model.tcl]

namespace eval records {
    variable config   sweeps/model.toml
    variable output   build/records
    variable corners  {tt ss_cold ff_hot}
    variable vvp      build/model/gf_model.vvp
    variable full_ohm 21300.0
    variable spectrum_periods 64
    variable spectrum_skip    4
    variable samples_per_period 128
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
# Rows of a transfer.dat: {conductivity resistance model} of the model points
proc records::read_transfer {path} {
    if {![file readable $path]} {
        error "no transfer file at $path"
    }
    set handle [open $path r]
    set rows {}
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            close $handle
            error "expected 4 columns in $path: $line"
        }
        foreach field [lrange $fields 0 2] {
            if {![string is double -strict $field]} {
                close $handle
                error "not a number in $path: $field"
            }
        }
        if {[lindex $fields 3] eq "-"} {
            lappend rows [lrange $fields 0 2]
        }
    }
    close $handle
    if {[llength $rows] < 3} {
        error "fewer than three model points in $path"
    }
    return [lsort -real -index 1 $rows]
}

# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------
# Two-point calibration on the end points of {resistance output} pairs is the
# line through them: its gain and offset, and the residual error of every
# point after calibration in percent of the output at the larger end.
interp alias {} records::calibrate {} model::end_point_line

# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
# Amplitude of each harmonic of the period from samples of whole periods:
# {dc amplitude_1 amplitude_2 ...} up to the given harmonic. The sample
# count must be a power of two.
proc records::harmonics {samples periods highest} {
    set count [llength $samples]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "$count samples is not a power of two"
    }
    if {$periods < 1 || $highest * $periods >= $count / 2} {
        error "harmonic $highest is out of reach of $count samples over $periods periods"
    }
    set bins [math::fourier::dft $samples]
    set result [list [expr {[lindex $bins 0 0] / $count}]]
    for {set harmonic 1} {$harmonic <= $highest} {incr harmonic} {
        lassign [lindex $bins [expr {$harmonic * $periods}]] real imaginary
        lappend result [expr {2.0 * hypot($real, $imaginary) / $count}]
    }
    return $result
}

# Harmonic with the largest amplitude, DC left out
proc records::largest_harmonic {amplitudes} {
    if {[llength $amplitudes] < 2} {
        error "no harmonic to compare"
    }
    set worst 1
    for {set index 2} {$index < [llength $amplitudes]} {incr index} {
        if {[lindex $amplitudes $index] > [lindex $amplitudes $worst]} {
            set worst $index
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
# Fit and 11-point transfer of the model at the corners, one folder each
proc records::fit {corners} {
    variable config
    variable output
    set folder [file join $output fit]
    set command [list signoff sim $config model_fit --corner [join $corners ,] \
                     -j [llength $corners] --out $folder]
    set status [catch {exec {*}$command 2>@1} log]
    set result [dict create log "\$ [join $command " "]\n$log\n" status $status folders {}]
    foreach corner $corners {
        dict set result folders $corner [file join $folder spec model_fit $corner]
    }
    return $result
}

proc records::format_row {values formats} {
    set text {}
    foreach value $values format $formats {
        append text [format $format $value]
    }
    return $text
}

proc records::transfer_text {fit} {
    variable corners
    set columns {}
    foreach corner $corners {
        lappend columns [read_transfer [file join [dict get $fit folders $corner] transfer.dat]]
    }
    set text "The model's output at the 11 conductivities, mean of periods 3 and 4, in V.\n\n"
    append text [format "%14s %12s" "sigma (uS/cm)" "R (ohm)"]
    foreach corner $corners {
        append text [format " %12s" $corner]
    }
    append text \n
    for {set index [llength [lindex $columns 0]]} {[incr index -1] >= 0} {} {
        set row [lindex $columns 0 $index]
        append text [format "%14.1f %12.1f" [lindex $row 0] [lindex $row 1]]
        foreach column $columns {
            append text [format " %12.6f" [lindex $column $index 2]]
        }
        append text \n
    }
    append text "\nNonlinearity, largest distance from the line through the end points:\n"
    foreach corner $corners column $columns {
        set pairs {}
        foreach row $column {
            lappend pairs [lrange $row 1 2]
        }
        set residuals [lindex [calibrate $pairs] 2]
        set worst 0.0
        foreach residual $residuals {
            set worst [expr {max($worst, abs($residual))}]
        }
        append text [format "  %-8s %.5f %% FS\n" $corner $worst]
    }
    return $text
}

proc records::calibration_text {fit} {
    variable corners
    set text "Two-point calibration on the 47 and 2400 uS/cm points of each corner.\n"
    append text "Residual error after calibration at each point, in percent of the\n"
    append text "47 uS/cm output. The gain is in V per ohm, the offset in mV.\n"
    foreach corner $corners {
        set rows [read_transfer [file join [dict get $fit folders $corner] transfer.dat]]
        set pairs {}
        foreach row $rows {
            lappend pairs [lrange $row 1 2]
        }
        lassign [calibrate $pairs] gain offset residuals
        append text [format "\n%s: gain %.6e V/ohm (%.4f of 8 x 10 uA), offset %.4f mV\n" \
                         $corner $gain [expr {$gain / 8e-5}] [expr {$offset * 1e3}]]
        append text [format "%14s %12s %14s\n" "sigma (uS/cm)" "R (ohm)" "residual (%)"]
        foreach row [lreverse $rows] residual [lreverse $residuals] {
            append text [format "%14.1f %12.1f %14.6f\n" [lindex $row 0] [lindex $row 1] $residual]
        }
    }
    return $text
}

proc records::spectrum_text {fit} {
    variable vvp
    variable full_ohm
    variable spectrum_periods
    variable spectrum_skip
    variable samples_per_period
    set folder [dict get $fit folders tt]
    set parameters [file join $folder model.params]
    set dump [file join $folder spectrum_samples.txt]
    set periods [expr {$spectrum_periods + $spectrum_skip + 2}]
    set command [list vvp -n $vvp +params=$parameters +rcell=$full_ohm +periods=$periods +dump=$dump]
    if {[catch {exec {*}$command 2>@1} log]} {
        error "model run failed: $log"
    }
    set samples [lindex [figures::read_columns $dump 2] 1]
    set first [expr {$spectrum_skip * $samples_per_period}]
    set count [expr {$spectrum_periods * $samples_per_period}]
    if {[llength $samples] < $first + $count} {
        error "[llength $samples] samples, fewer than [expr {$first + $count}]"
    }
    set samples [lrange $samples $first [expr {$first + $count - 1}]]
    set amplitudes [harmonics $samples $spectrum_periods 16]
    set dc [lindex $amplitudes 0]
    set text "Output of the model at 21.3 kohm and tt, sampled at each clock edge\n"
    append text "(128 kHz), over $spectrum_periods periods after the first [expr {$spectrum_skip + 2}].\n"
    append text "Command: [join $command " "]\n\n"
    append text [format "DC: %.6f V\n\n" $dc]
    append text [format "%10s %14s %10s\n" "f (kHz)" "amplitude (V)" "dBFS"]
    for {set harmonic 1} {$harmonic < [llength $amplitudes]} {incr harmonic} {
        set amplitude [lindex $amplitudes $harmonic]
        set level [expr {$amplitude > 0 ? 20.0 * log10($amplitude / abs($dc)) : -999.0}]
        append text [format "%10d %14.3e %10.1f\n" $harmonic $amplitude $level]
    }
    set worst [largest_harmonic $amplitudes]
    append text [format "\nLargest: %d kHz, %.3e V\n" $worst [lindex $amplitudes $worst]]
    return $text
}

proc records::main {record} {
    variable corners
    set corner_list [expr {$record eq "spectrum" ? {tt} : $corners}]
    set fit [fit $corner_list]
    set text "Command: tclsh sweeps/model_records.tcl $record\n"
    append text "Written: [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
    set status [dict get $fit status]
    set body {}
    if {$status == 0} {
        set status [catch {${record}_text $fit} body]
    }
    append text ", exit $status\n"
    append text "From the real-number model, with its parameters fitted from block runs\n"
    append text "(transistors, amplifier core extracted) at each corner.\n\n"
    append text $body\n\n
    append text "Fit runs:\n[dict get $fit log]"
    file mkdir doc/runs
    set handle [open [file join doc runs $record.txt] w]
    puts -nonewline $handle $text
    close $handle
    puts -nonewline $text
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1 || [lindex $argv 0] ni {transfer calibration spectrum}} {
        puts stderr "usage: tclsh sweeps/model_records.tcl transfer|calibration|spectrum"
        exit 2
    }
    if {![file readable $records::config]} {
        puts stderr "model_records.tcl: no $records::config; run from the project's root"
        exit 2
    }
    exit [expr {[records::main [lindex $argv 0]] != 0}]
}
