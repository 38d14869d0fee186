# Tests of the delay-locked bias measurements

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts dll_lock.tcl]
set cases [file join $here cases]

# Sample times every 5 ps up to a stop
proc grid {stop} {
    set times {}
    for {set n 0} {$n * 5e-12 <= $stop} {incr n} {
        lappend times [expr {$n * 5e-12}]
    }
    return $times
}

# A 50 % clock of a period at 1.8 V with 20 ps edges, its rising edges at a delay plus whole periods
# The delay is a list of {from delay} pairs, each taking over at its from time.
proc clock {times period delay} {
    set values {}
    foreach time $times {
        set shift 0
        foreach pair $delay {
            if {$time >= [lindex $pair 0]} {
                set shift [lindex $pair 1]
            }
        }
        set phase [expr {fmod($time - $shift + 100 * $period, $period)}]
        if {$phase < 20e-12} {
            lappend values [expr {1.8 * $phase / 20e-12}]
        } elseif {$phase < $period / 2} {
            lappend values 1.8
        } elseif {$phase < $period / 2 + 20e-12} {
            lappend values [expr {1.8 * (1 - ($phase - $period / 2) / 20e-12)}]
        } else {
            lappend values 0.0
        }
    }
    return $values
}

# Waves of a replica line whose taps are a share of a total delay apart
proc line {times period total count {offset 100e-12}} {
    set waves {}
    for {set k 0} {$k < $count} {incr k} {
        set delay [lmap pair $total {
            list [lindex $pair 0] [expr {$offset + $k * [lindex $pair 1] / ($count - 1)}]
        }]
        lappend waves [clock $times $period $delay]
    }
    return $waves
}

# Delays in ps of the first edges through a line
proc delays_ps {times waves period} {
    lmap pair [lrange [dll::replica_delays $times $waves 0.9 $period] 0 2] {
        format %.1f [expr {[lindex $pair 1] * 1e12}]
    }
}

set times [grid 20e-9]

# Replica delay
test delays-one-period {a line of one period reads one period} -body {
    delays_ps $times [line $times 1.25e-9 {{0 1.25e-9}} 6] 1.25e-9
} -result {1250.0 1250.0 1250.0}

test delays-two-periods {a line of two periods reads two, not zero} -body {
    delays_ps $times [line $times 1.25e-9 {{0 2.5e-9}} 6] 1.25e-9
} -result {2500.0 2500.0 2500.0}

test delays-short {a line of 0.8 periods reads 0.8} -body {
    delays_ps $times [line $times 1.25e-9 {{0 1.0e-9}} 5] 1.25e-9
} -result {1000.0 1000.0 1000.0}

test delays-inverted {a tap of the opposite sign reads half a period late} -body {
    set waves [line $times 1.25e-9 {{0 1.25e-9}} 6]
    lset waves end [lmap value [lindex $waves end] {expr {1.8 - $value}}]
    delays_ps $times $waves 1.25e-9
} -result {1875.0 1875.0 1875.0}

test delays-one-wave {a single wave fails} -body {
    dll::replica_delays $times [lrange [line $times 1.25e-9 {{0 1.25e-9}} 6] 0 0] 0.9 1.25e-9
} -returnCodes error -result {replica_delays: 1 waves, at least two are needed}

test delays-stuck {a tap that never moves fails} -body {
    set waves [line $times 1.25e-9 {{0 1.25e-9}} 6]
    lset waves end [lrepeat [llength $times] 0.0]
    dll::replica_delays $times $waves 0.9 1.25e-9
} -returnCodes error -result {replica_delays: fewer than two edges passed the whole line}

# Settling
# Each pair is {start delay}: 0.8 ns for ten periods, then 1.2 and 1.245 ns, then 1.25 ns.
proc steps {count} {
    set delays {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$n < 10 ? 1.0e-9 : ($n == 10 ? 1.2e-9 : ($n == 11 ? 1.245e-9 : 1.25e-9))}]
        lappend delays [list [expr {$n * 1.25e-9}] $value]
    }
    return $delays
}

test settle-known {the first period within the tolerance for good starts the settled run} -body {
    format %.3f [expr {[dll::settle [steps 60] 12.5e-12 40] * 1e9}]
} -result 13.750

test settle-tight {a tighter tolerance settles one period later} -body {
    format %.3f [expr {[dll::settle [steps 60] 2e-12 40] * 1e9}]
} -result 15.000

test settle-short {a run that holds too few periods fails} -body {
    dll::settle [steps 40] 12.5e-12 40
} -returnCodes error -result {settle: the delay holds within 12.5 ps of its final 1250.0 ps for 29 periods, under 40}

test settle-unsettled {a delay that swings to the end never settles} -body {
    set delays {}
    set index 0
    foreach pair [steps 60] {
        lappend delays [list [lindex $pair 0] [expr {[lindex $pair 1] + ($index % 2 ? 20e-12 : -20e-12)}]]
        incr index
    }
    dll::settle $delays 12.5e-12 40
} -returnCodes error -result {settle: the delay holds within 12.5 ps of its final 1250.0 ps for 0 periods, under 40}

test final-few {fewer than eight periods fail} -body {
    dll::final_delay [lrange [steps 60] 0 6]
} -returnCodes error -result {final_delay: 7 periods, at least eight are needed}

# Periods
test periods-one {a delay of one period is 1} -body {
    dll::periods 1.26e-9 1.25e-9
} -result 1

test periods-two {a delay of two periods is 2} -body {
    dll::periods 2.45e-9 1.25e-9
} -result 2

test periods-between {a delay between whole periods prints its ratio} -body {
    dll::periods 1.6e-9 1.25e-9
} -result 1.280

test periods-under {a delay of half a period is not one} -body {
    dll::periods 0.625e-9 1.25e-9
} -result 0.500

test periods-garbled {a delay that is not a number fails} -body {
    dll::periods 1.25ns 1.25e-9
} -returnCodes error -result {periods: '1.25ns' is not a number}

# Worst of several runs
test farthest-late {the value farther from one wins when it comes last} -body {
    dll::farthest {1 2} 1
} -result 2

test farthest-early {the value farther from one wins when it comes first} -body {
    dll::farthest {2 1} 1
} -result 2

test farthest-sign {a negative error wins over a smaller positive one in both orders} -body {
    list [dll::farthest {0.002 -0.004} 0] [dll::farthest {-0.004 0.002} 0]
} -result {-0.004 -0.004}

# Ripple and level
test spread-known {a 2 mV sine reads 4 mV from peak to peak} -body {
    set wave [lmap time $times {expr {0.9 + 2e-3 * sin(2 * acos(-1) * $time / 1.25e-9)}}]
    format %.2f [expr {[dll::spread $times $wave 5e-9 15e-9] * 1e3}]
} -result 4.00

test spread-window {a step outside the window is not ripple} -body {
    set wave [lmap time $times {expr {$time < 4e-9 ? 1.8 : 0.9}}]
    format %.2f [expr {[dll::spread $times $wave 5e-9 15e-9] * 1e3}]
} -result 0.00

test spread-outside {a window beyond the run fails} -body {
    dll::spread $times [lrepeat [llength $times] 0.9] 15e-9 25e-9
} -returnCodes error -result {spread: 15.000 to 25.000 ns is not inside the run}

test mean-ramp {a ramp from 0.8 to 1.0 V averages 0.9 V} -body {
    set wave [lmap time $times {expr {0.8 + 0.2 * $time / 20e-9}}]
    format %.4f [dll::mean $times $wave 0 20e-9]
} -result 0.9000

# Figures of a whole run
# The line holds 0.8 periods until 50 ns and one period after it, and reset ends at 10 ns. The first
# tap crosses 0.9 V at 50.11 ns, so the loop settles 40.11 ns after reset.
proc run_table {total lock_level} {
    set times [grid 150e-9]
    set table [dict create time $times vctl [lrepeat [llength $times] 0.85] \
        vloop [lrepeat [llength $times] 0.86] lock [lrepeat [llength $times] $lock_level]]
    foreach tap {tap1 tap5 tap9 tap13 tap17 tap21} wave [line $times 1.25e-9 $total 6] {
        dict set table $tap $wave
    }
    return $table
}

test figures-lock {a line that reaches one period at 50 ns settles 40.11 ns after reset} -body {
    set result [dll::figures [run_table {{0 1.0e-9} {50e-9 1.25e-9}} 1.8] 1.8 0 10e-9]
    list [format %.2f [expr {[dict get $result lock_time] * 1e9}]] [dict get $result periods] \
        [format %.1f [expr {[dict get $result delay] * 1e12}]] [format %.4f [dict get $result vctl]] \
        [format %.4f [dict get $result vloop]] [dict get $result lock]
} -result {40.11 1 1250.0 0.8500 0.8600 1}

test figures-long {a line 1 % long reads an error of +1 %} -body {
    format %.2f [expr {[dict get [dll::figures [run_table {{0 1.2625e-9}} 1.8] 1.8 0 10e-9] error] * 100}]
} -result 1.00

test figures-short {a line 1 % short reads an error of -1 %} -body {
    format %.2f [expr {[dict get [dll::figures [run_table {{0 1.2375e-9}} 1.8] 1.8 0 10e-9] error] * 100}]
} -result -1.00

test figures-false {a line held at two periods reads 2} -body {
    dict get [dll::figures [run_table {{0 2.5e-9}} 1.8] 1.8 0 10e-9] periods
} -result 2

test figures-flag {a lock output that stays low reads 0} -body {
    dict get [dll::figures [run_table {{0 1.25e-9}} 0.0] 1.8 0 10e-9] lock
} -result 0

# Starts
test start-fast {the fast end starts loop and vctl at the supply} -body {
    dll::start_lines fast 1.8
} -result {.ic v(xdll.vloop)=1.8000 v(vctl)=1.8000}

test start-slow {the slow end starts both at ground} -body {
    dll::start_lines slow 1.71
} -result {.ic v(xdll.vloop)=0.0000 v(vctl)=0.0000}

test start-locked {a lock starts both nodes apart and the detector disarmed} -body {
    dll::start_lines {0.8712 0.8734} 1.89
} -result {.ic v(vctl)=0.8712 v(xdll.vloop)=0.8734 v(xdll.armed)=0 v(xdll.disarm)=1.8900}

test start-garbled {a start that is neither an end nor a pair fails} -body {
    dll::start_lines middle 1.8
} -returnCodes error -result {start_lines: start 'middle' is not fast, slow or a {vctl vloop} pair}

# Waves on file
test waves-columns {a file without the last tap fails} -body {
    dll::read_waves [file join $cases dll_columns.txt]
} -returnCodes error -match glob -result {read_waves: * has columns 'time vctl vloop lock tap1 tap5 tap9 tap13 tap17', not *}

test waves-nan {a file holding nan fails} -body {
    dll::read_waves [file join $cases dll_nan.txt]
} -returnCodes error -match glob -result {read_waves: * holds 'nan'}

test waves-backwards {time that goes back fails} -body {
    dll::read_waves [file join $cases dll_backwards.txt]
} -returnCodes error -match glob -result {read_waves: time goes back from 3.0000000000e-11 to 2.0000000000e-11 in *}

test waves-garbled {a short line fails} -body {
    dll::read_waves [file join $cases dll_garbled.txt]
} -returnCodes error -match glob -result {read_columns: * line 5 has 3 values, not 10}

test waves-missing {a missing file fails} -body {
    dll::read_waves [file join $cases no_such_waves.txt]
} -returnCodes error -match glob -result {cannot read *}

# Decks and runs on file
set scratch [file join $here .. build test dll]
file delete -force $scratch
file mkdir $scratch

test deck-fast {a deck from the fast end simulates 300 ns with reset held and both nodes at the supply} -body {
    set text [dll::read_text [dll::write_deck $scratch fast header.spice cells.spice 1.8 fast 0]]
    list [regexp -line {^tran 10p 3e-07$} $text] [regexp -line {^\.ic v\(xdll\.vloop\)=1\.8000 v\(vctl\)=1\.8000$} $text] \
        [regexp -line {held=1$} $text] [regexp -line {rate=0 } $text]
} -result {1 1 1 1}

test deck-locked {a deck from a lock at 2 Gb/s holds reset low and simulates 120 ns} -body {
    set text [dll::read_text [dll::write_deck $scratch locked header.spice cells.spice 1.8 {0.88 0.87} 1]]
    list [regexp -line {^tran 10p 1\.2e-07$} $text] [regexp -line {held=0$} $text] [regexp -line {rate=1 } $text] \
        [regexp {period=1e-09 } $text]
} -result {1 1 1 1}

test deck-old-waves {writing a deck removes the waves of an earlier run} -body {
    dll::write_text [file join $scratch again.waves.txt] "old"
    dll::write_deck $scratch again header.spice cells.spice 1.8 slow 0
    file exists [file join $scratch again.waves.txt]
} -result 0

test run-whole {waves that reach the run's length are read} -body {
    set saved $dll::stop
    dict set dll::stop locked 1e-9
    llength [dict get [dll::read_run $cases dll_run {0.88 0.87}] time]
} -cleanup {
    set dll::stop $saved
} -result 5

test run-short {waves that end before the run's length fail} -body {
    dll::read_run $cases dll_run {0.88 0.87}
} -returnCodes error -match glob -result {read_run: the waves of dll_run end at 1.0000000000e-09 s, before 120e-9 s}

test run-absent {a run that wrote no waves fails} -body {
    dll::read_run $scratch no_such_run fast
} -returnCodes error -match glob -result {cannot read *no_such_run.waves.txt}


# Checkpoints of a lock run, on two RC decays in place of vctl and the loop capacitor
# A decay of 17 ns moves its 50 ns mean by 0.195 mV at 225 ns and 0.045 mV at 250 ns, so the run
# ends at 250 ns. One of 22 ns still moves by 0.124 mV at 275 ns, so the run goes on to 300 ns.
proc decay_run {name vctl_tau vloop_tau} {
    global scratch
    set waves [file join $scratch $name.txt]
    set deck [file join $scratch $name.sp]
    dll::write_text $deck [join [list $name \
        "rctl vctl 0 [expr {$vctl_tau * 1e12}]" "cctl vctl 0 1p" \
        ".subckt loop" "rloop vloop 0 [expr {$vloop_tau * 1e12}]" "cloop vloop 0 1p" ".ends" "xdll loop" \
        ".ic v(vctl)=1 v(xdll.vloop)=1" \
        .control "set num_threads=1" {*}[dll::checkpoint_lines 0] "wrdata $waves v(vctl)" \
        "echo dll_run_complete" .endc .end] \n]\n
    bench::run_ngspice $deck [file join $scratch $name.log] dll_run_complete
    set last [lindex [split [string trim [dll::read_text $waves]] \n] end]
    return [format %.0f [expr {[lindex $last 0] * 1e9}]]
}

test checkpoint-held {a run ends at the first checkpoint where both levels held} -body {
    decay_run held 17e-9 17e-9
} -result 250

test checkpoint-slow {a run whose levels move to the last checkpoint runs its whole length} -body {
    decay_run slow 22e-9 22e-9
} -result 300

test checkpoint-vloop {a run goes on while the loop capacitor moves though vctl has held} -body {
    decay_run vloop 17e-9 22e-9
} -result 300

test checkpoint-vctl {a run goes on while vctl moves though the loop capacitor has held} -body {
    decay_run vctl 22e-9 17e-9
} -result 300

test checkpoint-spans {at 2 Gb/s the spans are 40 periods of 1 ns} -body {
    lrange [lsearch -inline -all [dll::checkpoint_lines 1] "meas tran vctl_*"] 0 1
} -result {{meas tran vctl_now avg v(vctl) from=1.6e-07 to=2e-07} {meas tran vctl_before avg v(vctl) from=1.2e-07 to=1.6e-07}}

file delete -force $scratch
cleanupTests
