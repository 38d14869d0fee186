# Delay-locked bias testbench
source [file join [file dirname [file normalize [info script]]] dll_lock.tcl]

namespace eval dll {
    # The runs from either end stop at the first checkpoint where, between the last two spans of 40
    # periods, vctl and the loop capacitor have each moved by under 0.1 mV and vctl's ripple has changed
    # by under 0.02 mV, or else at the end of the run. The ripple is printed to 0.01 mV.
    variable settled_checkpoints {200e-9 225e-9 250e-9 275e-9}
    variable settled_drift 1e-4
    variable settled_ripple 2e-5
}

# Control lines of a run that pauses at each checkpoint and ends at the first one where it has settled
proc dll::settled_lines {start} {
    variable settled_checkpoints
    variable settled_drift
    variable settled_ripple
    variable hold
    variable period
    set span [expr {$hold * [dict get $period 0]}]
    set lines [list "stop when time > [format %.6g [lindex $settled_checkpoints 0]]" \
        "tran 10p [format %.6g [run_length $start]]" "let held = 0"]
    foreach checkpoint $settled_checkpoints {
        if {$checkpoint != [lindex $settled_checkpoints 0]} {
            lappend lines "if held = 0" "delete all" "stop when time > [format %.6g $checkpoint]" resume end
        }
        set now [format "from=%.6g to=%.6g" [expr {$checkpoint - $span}] $checkpoint]
        set before [format "from=%.6g to=%.6g" [expr {$checkpoint - 2 * $span}] [expr {$checkpoint - $span}]]
        lappend lines "if held = 0"
        foreach {name kind vector} {vctl avg v(vctl) vloop avg v(xdll.vloop) ripple pp v(vctl)} {
            lappend lines "meas tran ${name}_now $kind $vector $now" "meas tran ${name}_before $kind $vector $before"
        }
        lappend lines "if abs(vctl_now - vctl_before) < $settled_drift" "if abs(vloop_now - vloop_before) < $settled_drift" \
            "if abs(ripple_now - ripple_before) < $settled_ripple" "let held = 1" end end end end
    }
    lappend lines "if held = 0" "delete all" resume end
    return $lines
}

# Read the waves of a run that may end at a checkpoint
proc dll::read_settled {folder name} {
    variable settled_checkpoints
    set table [read_waves [file join $folder $name.waves.txt]]
    set end [lindex [dict get $table time] end]
    if {$end < [lindex $settled_checkpoints 0] * 0.999} {
        error "read_settled: the waves of $name end at $end s, before the first checkpoint"
    }
    return $table
}

# Report the figures of one run
proc dll::report {name result} {
    say [format "%s: settled %.1f ns after the start of the loop, replica %.2f ps (%+.2f %% of the period),\
        vctl %.4f V, loop capacitor %.4f V, ripple %.2f mV, lock %d, %.1f CPU seconds" $name \
        [expr {[dict get $result lock_time] * 1e9}] [expr {[dict get $result delay] * 1e12}] \
        [expr {[dict get $result error] * 100}] [dict get $result vctl] \
        [dict get $result vloop] [expr {[dict get $result ripple] * 1e3}] \
        [dict get $result lock] [cpu_seconds]]
}

proc dll::main {} {
    variable release
    set folder [environment_value SIGNOFF_DIR]
    set header [environment_value SIGNOFF_HEADER]
    set netlist [environment_value SIGNOFF_NETLIST]
    set supply [measure::number [environment_value SIGNOFF_VDD] SIGNOFF_VDD]
    set corner [environment_value SIGNOFF_CORNER]
    say "corner $corner at $supply V"

    # Check the cells before simulating
    bench::require_cells $netlist {tx_dll bias_gen}
    file mkdir $folder

    # Lock from both ends of the control range at 1.6 Gb/s, side by side
    set runs {}
    foreach name {fast slow} {
        set deck [write_deck $folder $name $header $netlist $supply $name 0 [settled_lines $name]]
        lappend runs [list $deck [file join $folder $name.log] dll_run_complete]
    }
    say "running fast and slow side by side, 800 MHz clock and 20 stages, from either end"
    bench::run_side_by_side $runs
    foreach name {fast slow} {
        set table [read_settled $folder $name]
        set result($name) [figures $table $supply 0 $release]
        report $name $result($name)
        say [format "%s: ended at %.0f ns" $name [expr {[lindex [dict get $table time] end] * 1e9}]]
    }

    # Switch to 2 Gb/s at the fast lock
    # The 2 Gb/s run starts by .ic with the detector not yet armed, as the benches that place tx_dll do.
    set start [list [dict get $result(fast) vctl] [dict get $result(fast) vloop]]
    say "running fast_2g, 1 GHz clock and 16 stages, from the 800 MHz lock"
    set table [simulate $folder fast_2g $header $netlist $supply $start 1]
    set result(fast_2g) [figures $table $supply 1 0.0]
    report fast_2g $result(fast_2g)

    # Print the worse run of each figure
    # The 2 Gb/s stage delay is compared with the 1.6 Gb/s one, which it must equal.
    set names {fast slow fast_2g}
    set stage [expr {[dict get $result(fast) delay] / 20}]
    set stage_2g [expr {[dict get $result(fast_2g) delay] / 16}]
    puts [format "lock_time_fast_ns = %.1f" [expr {[dict get $result(fast) lock_time] * 1e9}]]
    puts [format "lock_time_slow_ns = %.1f" [expr {[dict get $result(slow) lock_time] * 1e9}]]
    puts [format "settle_2g_ns = %.1f" [expr {[dict get $result(fast_2g) lock_time] * 1e9}]]
    puts "locked_periods = [farthest [lmap name $names {dict get $result($name) periods}] 1]"
    puts [format "delay_error_pct = %.2f" [expr {[farthest [lmap name $names {dict get $result($name) error}] 0] * 100}]]
    puts [format "stage_2g_pct = %.2f" [expr {($stage_2g - $stage) / $stage * 100}]]
    puts [format "ripple_mv = %.2f" [expr {[tcl::mathfunc::max {*}[lmap name $names {dict get $result($name) ripple}]] * 1e3}]]
    puts "lock_flag = [tcl::mathfunc::min {*}[lmap name $names {dict get $result($name) lock}]]"
    puts [format "vctl_v = %.4f" [dict get $result(fast) vctl]]
    puts [format "vloop_v = %.4f" [dict get $result(fast) vloop]]
    say [format "done, %.1f CPU seconds" [cpu_seconds]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch dll::main message]} {
        puts stderr "dll: $message"
        exit 1
    }
}
