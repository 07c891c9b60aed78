# ==============================================================================
# all.tcl  tests of the figure scripts
# ==============================================================================
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
source [file join $root scripts figures.tcl]

proc post {bench folder} {
    set command [list [info nameofexecutable] [file join $::root scripts post.tcl] $bench $folder]
    if {[catch {exec {*}$command 2>@1} output]} {
        return -code error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Channel transfer
# ------------------------------------------------------------------------------
test chan-known {figures of a known straight channel with a 0.1 % bow} -body {
    set figures [post chan [file join $cases chan_known]]
    list [near [dict get $figures fs_v] 1.704 1e-6] \
         [near [dict get $figures tz_norm] 1.0 1e-4] \
         [near [dict get $figures lin_pct] 0.1 1e-4] \
         [near [dict get $figures idd_ua] 95.0 1e-3] \
         [near [dict get $figures src_max_v] 1.5 1e-6] \
         [near [dict get $figures drv_max_v] 1.75 1e-6] \
         [near [dict get $figures dum_max_v] 1.4 1e-6]
} -result {1 1 1 1 1 1 1}

test chan-second-period {figures of the second period carry the suffix _p2} -body {
    set figures [post chan [file join $cases chan_known]]
    list [near [dict get $figures fs_v_p2] 1.7 1e-6] \
         [near [dict get $figures idd_ua_p2] 88.0 1e-3] \
         [near [dict get $figures src_max_v_p2] 1.45 1e-6] \
         [near [dict get $figures drv_max_v_p2] 1.7 1e-6] \
         [near [dict get $figures dum_max_v_p2] 1.35 1e-6] \
         [near [dict get $figures fs_v] 1.704 1e-6]
} -result {1 1 1 1 1 1}

test chan-overlap {dummy overlap of each bridge edge in ns, sign kept} -body {
    set figures [post chan [file join $cases chan_known]]
    list [near [dict get $figures dum_overlap_c0_ns] 10.0 1e-6] \
         [near [dict get $figures dum_overlap_c2_ns] 12.0 1e-6] \
         [near [dict get $figures dum_overlap_c64_ns] 9.0 1e-6] \
         [near [dict get $figures dum_overlap_c66_ns] -11.0 1e-6]
} -result {1 1 1 1}

test chan-no-overlap {a missing overlap stops the script} -body {
    set folder [makeDirectory chan_no_overlap]
    set source [open [file join $cases chan_known run.log] r]
    set text [read $source]
    close $source
    set target [open [file join $folder run.log] w]
    puts -nonewline $target [regsub -line {^overlap_c64 .*$} $text {}]
    close $target
    post chan $folder
} -returnCodes error -match glob -result {*overlap_c64 is missing*}

test chan-swapped {worst supply current and nodes in the other order} -body {
    set figures [post chan [file join $cases chan_swapped]]
    list [near [dict get $figures idd_ua] 95.0 1e-3] [near [dict get $figures src_max_v] 1.5 1e-6] \
         [near [dict get $figures drv_max_v] 1.75 1e-6] [near [dict get $figures dum_max_v] 1.4 1e-6]
} -result {1 1 1 1}

test chan-garbled {a garbled value stops the script} -body {
    post chan [file join $cases garbled]
} -returnCodes error -match glob -result {*not a number*}

test chan-failed {a failed measure stops the script} -body {
    post chan [file join $cases failed]
} -returnCodes error -match glob -result {*failed measure*}

test chan-missing {a missing log stops the script} -body {
    post chan [file join $cases no_such_run]
} -returnCodes error -match glob -result {*no ngspice log*}

test chan-sign {a reversed channel reads a negative transimpedance} -body {
    near [figures::transimpedance_norm -0.03336 -1.704] -1.0 1e-4
} -result 1

# ------------------------------------------------------------------------------
# Electrode DC and net DC current
# ------------------------------------------------------------------------------
test edc-known {largest shift is 0.0004 V at 417 ohm over 1.6 V} -body {
    set figures [post edc [file join $cases edc_known]]
    list [near [dict get $figures shift_pct] 0.025 1e-6] \
         [near [dict get $figures drv_max_v] 1.82 1e-6] [near [dict get $figures dum_max_v] 1.71 1e-6]
} -result {1 1 1}

test edc-orders {the worst shift is found in either order} -body {
    set base [dict create 417 0.0 21300 1.0]
    list [figures::shift_pct $base {417 {0.001 -0.003} 21300 {1.002}} 1.0] \
         [figures::shift_pct $base {417 {-0.003 0.001} 21300 {1.002}} 1.0]
} -result {0.3 0.3}

test netdc-known {largest absolute mean current is 6.5 nA} -body {
    set figures [post netdc [file join $cases netdc_known]]
    list [near [dict get $figures idc_na] 6.5 1e-6] \
         [near [dict get $figures drv_max_v] 1.64 1e-6] [near [dict get $figures dum_max_v] 1.58 1e-6]
} -result {1 1 1}

test edc-second-period {the second period's shift is read from its own measures} -body {
    set figures [post edc [file join $cases edc_known]]
    near [dict get $figures shift_pct_p2] 0.05 1e-6
} -result 1

test netdc-second-period {the second period's largest current is 4 nA} -body {
    set figures [post netdc [file join $cases netdc_known]]
    near [dict get $figures idc_na_p2] 4.0 1e-6
} -result 1

test offset-known {offset over the gain of 8, both windows, sign kept} -body {
    set figures [post offset [file join $cases offset_known]]
    list [near [dict get $figures vos_mv] 1.0 1e-9] [near [dict get $figures vos_mv_p2] -0.5 1e-9]
} -result {1 1}

test offset-missing {a log without the offset measure stops the script} -body {
    post offset [file join $cases edc_known]
} -returnCodes error -match glob -result {*vo_short is missing*}

test netdc-missing {a run left out stops the script} -body {
    post netdc [file join $cases edc_known]
} -returnCodes error -match glob -result {*missing*}

# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------
# Exact margin of T0 / ((1 + j f / 1 kHz) (1 + j f / 1 MHz)) by bisection.
proc two_pole_margin {gain} {
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$gain / (hypot(1.0, $middle / 1e3) * hypot(1.0, $middle / 1e6))}]
        if {$magnitude > 1.0} { set low $middle } else { set high $middle }
    }
    set pi [expr {acos(-1.0)}]
    return [expr {180.0 - (atan($low / 1e3) + atan($low / 1e6)) * 180.0 / $pi}]
}

# Break voltage x (with y = 1) and break current i of a loaded two-pole loop
# at one frequency, each as {re im}.
proc probe_point {frequency gain ratio} {
    set loop [figures::complex_div [list $gain 0.0] \
        [figures::complex_mul [list 1.0 [expr {$frequency / 1e3}]] [list 1.0 [expr {$frequency / 1e6}]]]]
    # driver output resistance over load impedance, real
    set tv [list [expr {[lindex $loop 0] + $ratio}] [lindex $loop 1]]
    set ti [figures::complex_div [list [expr {1.0 + [lindex $loop 0]}] [lindex $loop 1]] [list $ratio 0.0]]
    set i [figures::complex_div {-1.0 0.0} [list [expr {1.0 + [lindex $ti 0]}] [lindex $ti 1]]]
    return [list [list [expr {-[lindex $tv 0]}] [expr {-[lindex $tv 1]}]] $i]
}

# Probe files of the loop broken at one node, or with pair 1 at two nodes in
# common mode, with unequal sides whose sums are those of the one-node break:
# x_p = 1.4 x, x_n = 0.6 x, y_p = 1.3, y_n = 0.7, i_p = i + 0.3,
# i_n = i - 0.3. Either side alone reads another loop gain.
proc write_probe_files {folder gain ratio {name loop} {pair 0}} {
    file mkdir $folder
    set voltage [open [file join $folder ${name}_v.dat] w]
    set current [open [file join $folder ${name}_i.dat] w]
    for {set point 0} {$point <= 280} {incr point} {
        set frequency [expr {10.0 ** (1.0 + $point / 40.0)}]
        lassign [probe_point $frequency $gain $ratio] x i
        lassign $x x_re x_im
        lassign $i i_re i_im
        if {$pair} {
            set v_rows [list [list [expr {1.4 * $x_re}] [expr {1.4 * $x_im}] 1.3] \
                             [list [expr {0.6 * $x_re}] [expr {0.6 * $x_im}] 0.7]]
            set i_rows [list [list [expr {$i_re + 0.3}] $i_im] [list [expr {$i_re - 0.3}] $i_im]]
        } else {
            set v_rows [list [list $x_re $x_im 1.0]]
            set i_rows [list [list $i_re $i_im]]
        }
        set v_line {}
        foreach row $v_rows {
            lassign $row re im y
            lappend v_line $frequency $re $im $frequency $y 0.0
        }
        set i_line {}
        foreach row $i_rows {
            lappend i_line $frequency {*}$row
        }
        puts $voltage [join [lmap value $v_line {format %.10e $value}]]
        puts $current [join [lmap value $i_line {format %.10e $value}]]
    }
    close $voltage
    close $current
}

# A deck of tests/cases run by ngspice in its own folder under build/tests
proc run_case_deck {name deck} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $deck] $folder
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $here
    if {$status} { error "ngspice failed: $message" }
    return $folder
}

test loop-synthetic {a loaded two-pole loop gives its exact margin} -body {
    set folder [file join $root build tests loop_synthetic]
    write_probe_files $folder 1100.0 0.1
    lassign [figures::probe_loop_gain [file join $folder loop_v.dat] [file join $folder loop_i.dat]] frequencies gains
    set margin [figures::phase_margin $frequencies $gains]
    list [near $margin [two_pole_margin 1000.0] 0.2] [expr {$margin > 30.0}]
} -result {1 1}

test loop-ngspice {an ideal two-pole loop in ngspice gives its exact margin} -body {
    set folder [run_case_deck loop_ngspice ideal_loop.sp]
    lassign [figures::probe_loop_gain [file join $folder loop_v.dat] [file join $folder loop_i.dat]] frequencies gains
    set expected [two_pole_margin [expr {1000.0 * 0.5 * 20.0 / 21.0}]]
    near [figures::phase_margin $frequencies $gains] $expected 0.5
} -result 1

test loop-pair-synthetic {a loop broken at two unequal nodes gives its exact margin from both} -body {
    set folder [file join $root build tests loop_pair_synthetic]
    file delete -force $folder
    write_probe_files $folder 1100.0 0.1 loop 1
    lassign [figures::probe_pair_loop_gain [file join $folder loop_v.dat] [file join $folder loop_i.dat]] frequencies gains
    near [figures::phase_margin $frequencies $gains] [two_pole_margin 1000.0] 0.2
} -result 1

test loop-pair-ngspice {an ideal loop broken at two unequal nodes in ngspice gives its exact margin} -body {
    set folder [run_case_deck loop_pair_ngspice ideal_pair_loop.sp]
    lassign [figures::probe_pair_loop_gain [file join $folder pair_v.dat] [file join $folder pair_i.dat]] frequencies gains
    set expected [two_pole_margin [expr {1000.0 * 0.25 * (20.0 / 21.0 + 20.0 / 23.0)}]]
    near [figures::phase_margin $frequencies $gains] $expected 0.5
} -result 1

test loop-pair-one-side {a one-sided voltage file is an error} -body {
    set folder [file join $root build tests loop_pair_one_side]
    file delete -force $folder
    write_probe_files $folder 1100.0 0.1
    figures::probe_pair_loop_gain [file join $folder loop_v.dat] [file join $folder loop_i.dat]
} -returnCodes error -match glob -result {*expected 12 columns*}

test loop-pair-frequencies {sides on different frequencies are an error} -body {
    set folder [file join $root build tests loop_pair_frequencies]
    file delete -force $folder
    write_probe_files $folder 1100.0 0.1 loop 1
    set channel [open [file join $folder loop_i.dat] r]
    set text [read $channel]
    close $channel
    set rows [split [string trim $text] \n]
    set fields [regexp -all -inline {\S+} [lindex $rows 5]]
    lset fields 3 [expr {[lindex $fields 3] * 1.01}]
    lset rows 5 [join $fields " "]
    set channel [open [file join $folder loop_i.dat] w]
    puts $channel [join $rows \n]
    close $channel
    figures::probe_pair_loop_gain [file join $folder loop_v.dat] [file join $folder loop_i.dat]
} -returnCodes error -match glob -result {*frequencies differ*}

test loop-never-crosses {a loop that never falls through 1 is an error} -body {
    figures::phase_margin {1 10 100} {{10 0} {5 -1} {2 -2}}
} -returnCodes error -match glob -result {*never falls*}

test loop-garbled {a short row in a probe file is an error} -body {
    set folder [file join $root build tests loop_garbled]
    file mkdir $folder
    set channel [open [file join $folder loop_v.dat] w]
    puts $channel "1 2 3 4 5 6\n10 2 3 4 5"
    close $channel
    figures::read_columns [file join $folder loop_v.dat] 6
} -returnCodes error -match glob -result {*expected 6 columns*}

# ------------------------------------------------------------------------------
# Stability bench
# ------------------------------------------------------------------------------
# A run folder from a committed log and two-pole probe files of known gain.
# With a load ratio of 0.1 the probe files written for 1.1 T0 give T0.
proc stab_run {case gains} {
    set folder [file join $::root build tests $case]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases $case run.log] $folder
    foreach {loop gain} $gains {
        write_probe_files $folder [expr {$gain * 1.1}] 0.1 $loop
    }
    return $folder
}

set stab_gains {amp_417 100.0 amp_21k 150.0 cmfb_417 300.0 cmfb_21k 200.0
                vtoi 1000.0 buf_p 3000.0 buf_n 200.0}

test stab-known {each loop gives its own exact margin, the worse source and buffer count} -body {
    set figures [post stab [stab_run stab_known $stab_gains]]
    list [near [dict get $figures amp_pm_deg]      [two_pole_margin 150.0]  0.2] \
         [near [dict get $figures amp_pm_417_deg]  [two_pole_margin 100.0]  0.2] \
         [near [dict get $figures amp_pm_21k_deg]  [two_pole_margin 150.0]  0.2] \
         [near [dict get $figures cmfb_pm_deg]     [two_pole_margin 300.0]  0.2] \
         [near [dict get $figures cmfb_pm_417_deg] [two_pole_margin 300.0]  0.2] \
         [near [dict get $figures cmfb_pm_21k_deg] [two_pole_margin 200.0]  0.2] \
         [near [dict get $figures vtoi_pm_deg]     [two_pole_margin 1000.0] 0.2] \
         [near [dict get $figures buf_pm_deg]      [two_pole_margin 3000.0] 0.2]
} -result {1 1 1 1 1 1 1 1}

test stab-orders {the worse source and buffer count in either order} -body {
    set figures [post stab [stab_run stab_known {amp_417 150.0 amp_21k 100.0 cmfb_417 200.0 cmfb_21k 300.0
                                                  vtoi 1000.0 buf_p 200.0 buf_n 3000.0}]]
    list [near [dict get $figures amp_pm_deg]  [two_pole_margin 150.0]  0.2] \
         [near [dict get $figures cmfb_pm_deg] [two_pole_margin 300.0]  0.2] \
         [near [dict get $figures buf_pm_deg]  [two_pole_margin 3000.0] 0.2]
} -result {1 1 1}

test stab-op-low {a summing node far below its range prints no margin} -body {
    post stab [stab_run stab_op_low $stab_gains]
} -returnCodes error -match regexp -result {^(?!.*pm_deg).*op_amp_21k_sum_p = 0\.6231 V is outside}

test stab-op-follower {a follower 30 mV above its input in the second run prints no margin} -body {
    post stab [stab_run stab_op_follower $stab_gains]
} -returnCodes error -match regexp -result {^(?!.*pm_deg).*op2_buf_out_n = 1\.68 V is outside}

test stab-op-missing {a voltage left out of the log prints no margin} -body {
    post stab [stab_run stab_op_missing $stab_gains]
} -returnCodes error -match regexp -result {^(?!.*pm_deg).*op_buf_out_n is missing}

# ------------------------------------------------------------------------------
# Return loop
# ------------------------------------------------------------------------------
# Four loops of unequal gain, so each figure must come from its own files.
proc write_return_loops {folder} {
    file delete -force $folder
    file copy [file join $::cases retloop_known] $folder
    foreach {case gain} {417_track 1000.0 417_rest 300.0 21k_track 3000.0 21k_rest 100.0} {
        write_probe_files $folder $gain 0.1 ret_$case 1
    }
}

test retloop-known {each case prints the margin of its own loop} -body {
    set folder [file join $root build tests retloop_known]
    write_return_loops $folder
    set figures [post retloop $folder]
    set result {}
    foreach {case gain} {417_track 1000.0 417_rest 300.0 21k_track 3000.0 21k_rest 100.0} {
        lappend result [near [dict get $figures ret_pm_${case}_deg] [two_pole_margin [expr {$gain / 1.1}]] 0.2]
    }
    set result
} -result {1 1 1 1}

# Probe files of known loops with the operating point of a case's log
proc retloop_case {case} {
    set folder [file join $::root build tests $case]
    write_return_loops $folder
    file copy -force [file join $::cases $case run.log] $folder
    post retloop $folder
}

test retloop-bad-point {a solution far from vsol in the second run stops the script} -body {
    retloop_case retloop_bad_point
} -returnCodes error -match regexp -result {^(?!.*pm_deg).*op2_sol_21k_rest = 2\.7\S* is outside}

test retloop-early-release {summing nodes left below the input range stop the script} -body {
    retloop_case retloop_low_sum
} -returnCodes error -match regexp -result {^(?!.*pm_deg).*op_sum_417_track = 1\.143\S* is outside}

test retloop-reset-closed {a tracking loop with its reset closed stops the script} -body {
    retloop_case retloop_reset_closed
} -returnCodes error -match regexp -result {^(?!.*pm_deg).*op_rst_21k_track = 3\.3\S* is outside}

test retloop-reset-open {a rest loop with its reset open stops the script} -body {
    retloop_case retloop_reset_open
} -returnCodes error -match regexp -result {^(?!.*pm_deg).*op2_rst_417_rest = 0\.0\S* is outside}

test retloop-one-point {a log without the second run's operating point stops the script} -body {
    retloop_case retloop_one_point
} -returnCodes error -match glob -result {*op2_vdd is missing*}

test retloop-no-point {a log without the operating point stops the script} -body {
    set folder [file join $root build tests retloop_no_point]
    write_return_loops $folder
    file copy -force [file join $cases failed run.log] $folder
    post retloop $folder
} -returnCodes error -match glob -result {*failed measure*}

test retloop-missing {a missing probe file stops the script} -body {
    set folder [file join $root build tests retloop_missing]
    write_return_loops $folder
    file delete [file join $folder ret_21k_rest_i.dat]
    post retloop $folder
} -returnCodes error -match glob -result {*no data file*}

test retloop-one-side {a probe file with one side of the break stops the script} -body {
    set folder [file join $root build tests retloop_one_side]
    write_return_loops $folder
    write_probe_files $folder 100.0 0.1 ret_21k_rest
    post retloop $folder
} -returnCodes error -match regexp -result {^(?!.*21k_rest_deg).*expected 12 columns}

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
test startup-known {bias last leaves the 2 % band 50 us after the ramp} -body {
    set figures [post startup [file join $cases startup_known]]
    list [near [dict get $figures settle_us] 50.0 1e-6] [near [dict get $figures amp_dc_mv] 12.5 1e-6]
} -result {1 1}

test startup-dead {a bias that never starts gives the whole span} -body {
    near [figures::settle_time {0 1e-5 1e-4 2e-4} {0 0 0 0} {1.2 1.2 1.2 1.2} 0.02 1e-5] 1.9e-4 1e-12
} -result 1

test startup-missing {a missing waveform stops the script} -body {
    post startup [file join $cases chan_known]
} -returnCodes error -match glob -result {*missing*}

# ------------------------------------------------------------------------------
# Amplifier noise and its operating point
# ------------------------------------------------------------------------------
test noise-known {the noise figure passes through at its bias} -body {
    set figures [post noise [file join $cases noise_known]]
    near [dict get $figures vn_nv] 20.74 1e-6
} -result 1

test noise-low-sum {a summing node below 1.4 V stops the script} -body {
    post noise [file join $cases noise_low_sum]
} -returnCodes error -match glob -result {*summing node inn at 1.1522 V*}

test noise-high-sum {a summing node above 1.95 V stops the script} -body {
    post noise [file join $cases noise_high_sum]
} -returnCodes error -match glob -result {*summing node inp at 1.9800 V*}

test noise-cm-off {an output common mode 0.13 V off vdd/2 stops the script} -body {
    post noise [file join $cases noise_cm_off]
} -returnCodes error -match glob -result {*output common mode at 1.5200 V*}

test noise-off-point {a figure taken away from 1 kHz stops the script} -body {
    post noise [file join $cases noise_off_point]
} -returnCodes error -match glob -result {*vn_freq_hz = 1.2589254118e+03 is outside 999.0 to 1001.0*}

test noise-missing {a run without its noise figure stops the script} -body {
    post noise [file join $cases noise_missing]
} -returnCodes error -match glob -result {*vn_raw_nv is missing*}

test noise-bias-edges {both ends of the input range are inside it} -body {
    list [catch {figures::check_amp_bias 3.0 1.4 1.95 1.5}] \
         [catch {figures::check_amp_bias 3.0 1.95 1.4 1.59}] \
         [catch {figures::check_amp_bias 3.0 1.95 1.4 1.61}]
} -result {0 0 1}

# ------------------------------------------------------------------------------
# Steady summing-node bias
# ------------------------------------------------------------------------------
proc steady_figures {case} {
    set figures [post steady [file join $::cases $case]]
    list [near [dict get $figures sum_low_v] 1.662 1e-9] \
         [near [dict get $figures sum_high_v] 1.670 1e-9] \
         [near [dict get $figures drift_mv] 5.0 1e-6] \
         [near [dict get $figures pair_gd_v] 1.320 1e-9]
}

test steady-known {the lower node, the larger drift and the smaller gate-to-drain voltage count} -body {
    steady_figures steady_known
} -result {1 1 1 1}

test steady-swapped {the same figures with the sides exchanged and the drift falling} -body {
    steady_figures steady_swapped
} -result {1 1 1 1}

test steady-low-sum {a summing node below 1.4 V stops the script} -body {
    post steady [file join $cases steady_low_sum]
} -returnCodes error -match glob -result {*sum_low_v = 1.38*summing node inn at 1.3800 V*}

test steady-high-sum {a summing node above 1.95 V stops the script} -body {
    post steady [file join $cases steady_high_sum]
} -returnCodes error -match glob -result {*sum_high_v = 1.97*summing node inp at 1.9700 V*}

test steady-reset-closed {a run whose reset never opened prints nothing} -body {
    post steady [file join $cases steady_reset_closed]
} -returnCodes error -match regexp -result {^(?!.*sum_low_v).*rst_v = 3\.3\S* is outside}

test steady-missing {a run without a drain voltage prints nothing} -body {
    post steady [file join $cases steady_missing]
} -returnCodes error -match regexp -result {^(?!.*sum_low_v).*foldp_v is missing}

test steady-garbled {a garbled summing node prints nothing} -body {
    post steady [file join $cases steady_garbled]
} -returnCodes error -match regexp -result {^(?!.*sum_low_v).*not a number}

# ------------------------------------------------------------------------------
# Channel runs of one case each
# ------------------------------------------------------------------------------
source [file join $root scripts channel_runs.tcl]

test runs-deck {a case deck holds the header, the cells and the filled bench} -body {
    runs::deck [file join $cases runs_template bench.sp] 417_eap {rseg 417} HEADER NETLIST
} -result "two-line bench, case 417_eap
.include HEADER
.include NETLIST
.model seq d_cosim sim_args=\[\"$root/build/rtl/gf_seq.vvp\"\]

.param rseg=417
.meas tran vo_417_eap avg v(out)
.end

"

test runs-field-left {a field without a value stops the run} -body {
    runs::deck [file join $cases runs_missing_field bench.sp] 417_0 {rseg 417} HEADER NETLIST
} -returnCodes error -result {no value for @rin@ in case 417_0}

test runs-join {the case logs are joined in the order of the cases} -setup {
    set folder [file join [temporaryDirectory] runs_join]
    file delete -force $folder
    file copy [file join $cases runs_logs] $folder
} -body {
    runs::join_logs $folder {21k_0 417_0}
    set values [figures::read_measures [file join $folder run.log]]
    list [dict get $values vo_21k_0] [dict get $values vo_417_0] \
         [string range [runs::read_text [file join $folder run.log]] 0 10]
} -cleanup {
    file delete -force $folder
} -result {1.724800e+00 3.300000e-02 {* case 21k_}}

test runs-stopped {a transient that stopped voids the bench} -body {
    runs::join_logs [file join $cases runs_stopped] {417_0}
} -returnCodes error -match glob -result {case 417_0: doAnalyses: TRAN:  Timestep too small*}

test runs-no-log {a case without its log voids the bench} -body {
    runs::join_logs [file join $cases runs_logs] {417_0 417_eap}
} -returnCodes error -result {case 417_eap left no log}

test runs-drivers {the bridged drivers stand in a deck unless others are given} -body {
    set bridged [runs::deck [file join $cases runs_drivers bench.sp] 417_0 {} H N]
    set runs::drivers phases.spice
    set analog [runs::deck [file join $cases runs_drivers bench.sp] 417_0 {} H N]
    list [regexp {Abridge} $bridged] [regexp {Vpulse} $bridged] \
         [regexp {Abridge} $analog] [regexp {Vpulse} $analog]
} -cleanup {
    set runs::drivers drivers.spice
} -result {1 0 0 1}

test runs-drivers-missing {a driver file that is not there stops the run} -body {
    set runs::drivers nodrivers.spice
    runs::deck [file join $cases runs_drivers bench.sp] 417_0 {} H N
} -cleanup {
    set runs::drivers drivers.spice
} -returnCodes error -match glob -result {couldn't open *nodrivers.spice*}

test runs-finer {a stopped case runs again with both steps of its transient halved} -body {
    runs::finer_deck "title\n.control\ntran 0.25u 4.21m 0 0.25u uic\nmeas tran x avg y\n.endc\n"
} -result "title\n.control\ntran 1.25e-07 4.21m 0 1.25e-07 uic\nmeas tran x avg y\n.endc\n"

test runs-finer-unequal {step and largest step are halved each on its own} -body {
    list [runs::finer_deck "tran 10n 1m 0 0.5u uic"] [runs::finer_deck "tran 0.5u 1m 0 10n uic"]
} -result {{tran 5e-09 1m 0 2.5e-07 uic} {tran 2.5e-07 1m 0 5e-09 uic}}

test runs-finer-no-tran {a deck without a bounded transient fails} -body {
    runs::finer_deck "title\nop\n"
} -returnCodes error -result {no transient with a largest step in the deck}

test runs-number {SPICE suffixes, meg before milli} -body {
    list [runs::spice_number 2meg] [runs::spice_number 3m] [runs::spice_number 0.25u] [runs::spice_number 7]
} -result {2000000.0 0.003 2.5e-7 7.0}

test runs-number-garbled {a garbled number fails} -body {
    runs::spice_number 0.2x5u
} -returnCodes error -result {not a number: 0.2x5u}

test runs-unknown {a bench without cases is refused} -body {
    runs::main chan
} -returnCodes error -result {no cases for bench chan}

# ------------------------------------------------------------------------------
# Analog phases of the 10 ns edge runs against the sequencer
# ------------------------------------------------------------------------------
# benches/phases.spice writes the sequencer's table out as pulse sources.
# Each source is read at the middle of every tick of two periods and in
# reset, and compared with the RTL's outputs after the same clock edges
# (build/rtl/gf_seq_dump.txt, from tests/rtl/gf_seq_dump_tb.sv). t0 and T
# are the timing that phases.spice states.
namespace eval phases {
    variable names {ph_p ph_n dum pol rest dem blk}
    variable t0 209.03225e-6
    variable tick 7.8125e-6
}

# A number of a source, in units of vddd where it names it
proc phases::number {text} {
    if {$text eq "vddd"} { return 1.0 }
    if {![regexp {^([-+0-9.eE]+)([unm]?)$} $text -> value suffix]
        || ![string is double -strict $value]} {
        error "not a number: $text"
    }
    return [expr {$value * [dict get {"" 1.0 u 1e-6 n 1e-9 m 1e-3} $suffix]}]
}

# Every V line of a phase file as name -> {pulse|pwl numbers}
proc phases::read_sources {path} {
    variable names
    set sources [dict create]
    foreach line [split [runs::read_text $path] \n] {
        if {![string match {V*} $line]} continue
        if {![regexp {^V\w+\s+s_(\w+)\s+0\s+(pulse|pwl)\(([^)]*)\)} $line -> name kind values]} {
            error "not a phase source: $line"
        }
        dict set sources $name [list $kind [lmap value $values {number $value}]]
    }
    foreach name $names {
        if {![dict exists $sources $name]} { error "no source for $name in $path" }
    }
    return $sources
}

# Level (0 or 1) of one source at time t
proc phases::level {source t} {
    lassign $source kind values
    if {$kind eq "pulse"} {
        lassign $values v1 v2 delay rise fall width period
        if {$t < $delay} {
            set v $v1
        } else {
            set phase [expr {fmod($t - $delay, $period)}]
            if {$phase < $rise} {
                set v [expr {$v1 + ($v2 - $v1) * $phase / $rise}]
            } elseif {$phase < $rise + $width} {
                set v $v2
            } elseif {$phase < $rise + $width + $fall} {
                set v [expr {$v2 + ($v1 - $v2) * ($phase - $rise - $width) / $fall}]
            } else {
                set v $v1
            }
        }
    } else {
        set v [lindex $values 1]
        foreach {time value} $values {
            if {$time <= $t} { set v $value }
        }
    }
    return [expr {$v > 0.5 ? 1 : 0}]
}

# Mismatches between a phase file and a sequencer dump, as a list of text
proc phases::compare {spice dump} {
    variable names
    variable t0
    variable tick
    set sources [read_sources $spice]
    set mismatches {}
    set rows 0
    foreach line [split [string trim [runs::read_text $dump]] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 8 || [lsearch -not -regexp [lrange $words 1 end] {^[01]$}] >= 0} {
            error "not a sequencer row: $line"
        }
        set label [lindex $words 0]
        if {$label eq "idle"} {
            set t [expr {$t0 - $tick / 2.0}]
        } elseif {[string is integer -strict $label]} {
            set t [expr {$t0 + ($label + 0.5) * $tick}]
        } else {
            error "not a sequencer row: $line"
        }
        incr rows
        foreach name $names rtl [lrange $words 1 end] {
            set analog [level [dict get $sources $name] $t]
            if {$analog != $rtl} {
                lappend mismatches "$name at $label: source $analog, sequencer $rtl"
            }
        }
    }
    if {$rows < 257} {
        error "sequencer dump of $rows rows, 257 expected"
    }
    return $mismatches
}

test phases-level {a pulse and a pwl read at known times} -body {
    set pulse {pulse {0.0 1.0 10e-6 1e-8 1e-8 5e-6 20e-6}}
    set pwl {pwl {0.0 1.0 5e-6 1.0 5.01e-6 0.0}}
    list [phases::level $pulse 9e-6] [phases::level $pulse 12e-6] \
         [phases::level $pulse 16e-6] [phases::level $pulse 32e-6] \
         [phases::level $pwl 4e-6] [phases::level $pwl 6e-6]
} -result {0 1 0 1 1 0}

test phases-table {the analog phases follow the sequencer through two periods} -body {
    phases::compare [file join $root benches phases.spice] [file join $root build rtl gf_seq_dump.txt]
} -result {}

test phases-shifted {a phase one tick late is found} -body {
    phases::compare [file join $cases phases_late_dem.spice] [file join $root build rtl gf_seq_dump.txt]
} -result {{dem at 3: source 0, sequencer 1} {dem at 67: source 1, sequencer 0} {dem at 131: source 0, sequencer 1} {dem at 195: source 1, sequencer 0}}

test phases-garbled {a source that can't be read stops the check} -body {
    phases::read_sources [file join $cases phases_garbled.spice]
} -returnCodes error -match glob -result {not a phase source: Vdem*}

test phases-garbled-dump {a sequencer row that can't be read stops the check} -body {
    phases::compare [file join $root benches phases.spice] [file join $cases seq_dump_garbled.txt]
} -returnCodes error -result {not a sequencer row: 1 0 0 1 x 0 0 1}

test phases-no-dump {a missing sequencer dump stops the check} -body {
    phases::compare [file join $root benches phases.spice] [file join $cases no_dump.txt]
} -returnCodes error -match glob -result {couldn't open *no_dump.txt*}

# ------------------------------------------------------------------------------
# Finger merge of the extracted core
# ------------------------------------------------------------------------------
proc merge_case {case} {
    set script [file join $::root scripts merge_fingers.tcl]
    set output [file join [temporaryDirectory] merged.spice]
    file delete $output
    set command [list [info nameofexecutable] $script [file join $::cases $case in.spice] $output]
    if {[catch {exec {*}$command 2>@1} message]} {
        return -code error $message
    }
    set handle [open $output]
    set lines [split [read -nonewline $handle] \n]
    close $handle
    return $lines
}

test fingers-known {two fingers become one device with each node's areas summed} -body {
    lrange [merge_case fingers_known] 2 4
} -result {{X0 a g b vdd sg13_hv_pmos w=20u l=1u ng=2 ad=12p as=8p pd=11u ps=10u pre_layout=0} {X2 a c b vdd sg13_hv_pmos w=10u l=1u ng=1 ad=1p as=3p pd=2u ps=4u pre_layout=0} {X3 a b cap_cmim l=10u w=10u}}

test fingers-swapped {the turned finger first gives the same device from its side} -body {
    lindex [merge_case fingers_swapped] 2
} -result {X1 b g a vdd sg13_hv_pmos w=20u l=1u ng=2 ad=8p as=12p pd=10u ps=11u pre_layout=0}

test fingers-garbled {a parameter without its value stops the script} -body {
    merge_case fingers_garbled
} -returnCodes error -match glob -result {*unparsed device parameter 'ad1p'*}

test fingers-no-area {a finger without its drain area stops the script} -body {
    merge_case fingers_no_area
} -returnCodes error -match glob -result {*no ad in*}

test fingers-merged {a device already merged stops the script} -body {
    merge_case fingers_merged
} -returnCodes error -match glob -result {*already merged*}

test fingers-capacitors {wiring capacitors come out in one order from either extraction} -body {
    list [lrange [merge_case fingers_known] 5 6] [lrange [merge_case fingers_swapped] 5 6]
} -result {{{C0 a b 2f} {C1 a g 1f}} {{C0 a b 2f} {C1 a g 1f}}}

test fingers-missing {a missing netlist stops the script} -body {
    merge_case fingers_none
} -returnCodes error -match glob -result {*no such file*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} {
    exit 1
}
