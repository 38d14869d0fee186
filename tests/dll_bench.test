# Tests of the dll bench's settled runs

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts dll.tcl]
set cases [file join $here cases]
set scratch [file join $here .. build test dll_bench]
file delete -force $scratch
file mkdir $scratch

# Run the settled lines of a run from one end on two RC decays in place of vctl and the loop capacitor
# A decay of 13 ns moves its 50 ns mean by 0.017 mV at 225 ns but its peak-to-peak by 0.064 mV, so the
# run goes on to 250 ns, where they move by 0.002 and 0.009 mV. One of 22 ns still moves its mean by
# 0.124 mV at 275 ns, so the run goes on to 300 ns.
proc decay_run {name start vctl_tau vloop_tau} {
    global scratch
    set waves [file join $scratch $name.waves.txt]
    set deck [file join $scratch $name.sp]
    dll::write_text $deck [join [list $name \
        "rctl vctl 0 [expr {$vctl_tau * 1e12}]" "cctl vctl 0 1p" \
        ".subckt loop" "rloop vloop 0 [expr {$vloop_tau * 1e12}]" "cloop vloop 0 1p" ".ends" "xdll loop" \
        ".ic v(vctl)=1 v(xdll.vloop)=1" \
        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}[dll::settled_lines $start] \
        "let vloop = v(xdll.vloop)" "wrdata $waves v(vctl) vloop" "echo dll_run_complete" .endc .end] \n]\n
    bench::run_ngspice $deck [file join $scratch $name.log] dll_run_complete
    set last [lindex [split [string trim [dll::read_text $waves]] \n] end]
    return [format %.0f [expr {[lindex $last 0] * 1e9}]]
}

test settled-held {a run ends at the first checkpoint where both levels held} -body {
    decay_run held fast 13e-9 13e-9
} -result 250

test settled-slow {a run from the slow end whose levels move to the last checkpoint runs its whole length} -body {
    decay_run slow slow 22e-9 22e-9
} -result 300

test settled-vloop {a run goes on while the loop capacitor moves though vctl has held} -body {
    decay_run vloop fast 13e-9 22e-9
} -result 300

test settled-vctl {a run goes on while vctl moves though the loop capacitor has held} -body {
    decay_run vctl fast 22e-9 13e-9
} -result 300

# Run the settled lines with a ripple of 1 mV at 800 MHz on vctl, shrinking with a time constant or steady
# A ripple that shrinks with 500 ns still changes its peak-to-peak by 0.13 mV between the spans at 275 ns.
proc ripple_run {name shrink} {
    global scratch
    set waves [file join $scratch $name.waves.txt]
    set deck [file join $scratch $name.sp]
    dll::write_text $deck [join [list $name \
        "vctl vctl 0 sin(0.9 1m 800meg 0 $shrink)" \
        ".subckt loop" "rloop vloop 0 1k" "cloop vloop 0 1p" ".ends" "xdll loop" \
        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" {*}[dll::settled_lines fast] \
        "let vloop = v(xdll.vloop)" "wrdata $waves v(vctl) vloop" "echo dll_run_complete" .endc .end] \n]\n
    bench::run_ngspice $deck [file join $scratch $name.log] dll_run_complete
    set last [lindex [split [string trim [dll::read_text $waves]] \n] end]
    return [format %.0f [expr {[lindex $last 0] * 1e9}]]
}

test settled-ripple {a run goes on while vctl's ripple shrinks though both levels have held} -body {
    ripple_run shrinking 2e6
} -result 300

test settled-steady-ripple {a steady ripple ends the run at the first checkpoint} -body {
    ripple_run steady 0
} -result 200

test settled-spans {the spans are 40 periods of 1.25 ns before the first checkpoint} -body {
    lrange [lsearch -inline -all [dll::settled_lines fast] "meas tran vctl_*"] 0 1
} -result {{meas tran vctl_now avg v(vctl) from=1.5e-07 to=2e-07} {meas tran vctl_before avg v(vctl) from=1e-07 to=1.5e-07}}

test settled-start {a start that is neither end fails} -body {
    dll::settled_lines middle
} -returnCodes error -match glob -result {*middle*}

# Reading a run that ended at a checkpoint
test read-checkpoint {waves that end at a checkpoint are read} -body {
    set saved $dll::settled_checkpoints
    set dll::settled_checkpoints {1e-9}
    llength [dict get [dll::read_settled $cases dll_run] time]
} -cleanup {
    set dll::settled_checkpoints $saved
} -result 5

test read-short {waves that end before the first checkpoint fail} -body {
    dll::read_settled $cases dll_run
} -returnCodes error -match glob -result {read_settled: the waves of dll_run end at 1.0000000000e-09 s, before the first checkpoint}

test read-absent {a run that wrote no waves fails} -body {
    dll::read_settled $scratch no_such_run
} -returnCodes error -match glob -result {cannot read *no_such_run.waves.txt}

file delete -force $scratch
cleanupTests
