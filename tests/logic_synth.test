# Synthesis of the logic: both dies' tops without latches
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build test logic_synth]
file mkdir $folder
set sources {}
foreach name {reicoil_pkg reicoil_tx reicoil_rx_bit reicoil_rx reicoil_cal reicoil_regs reicoil_tx_die reicoil_rx_die} {
    lappend sources [file join $root rtl $name.sv]
}

# Synthesise one top with Yosys and refuse latches and unresolved checks
proc synthesise {top} {
    global folder sources
    puts "logic_synth: synthesising $top"
    set ::env(TMPDIR) /tmp
    # Stop before technology mapping: latches are inferred by then, and the stock flow maps the rest
    set script "read_slang [join $sources { }] --top $top; synth -top $top -run begin:fine; select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr; check -assert; stat"
    set log [file join $folder $top.log]
    if {[catch {exec yosys -q -l $log -p $script 2>@1} message]} {
        error "yosys failed on $top: $message"
    }
    return ok
}

test synth-tx-die {the transmitting die synthesises without latches} -body {
    synthesise reicoil_tx_die
} -result ok

test synth-rx-die {the receiving die synthesises without latches} -body {
    synthesise reicoil_rx_die
} -result ok

test synth-latch-refused {a latch fails the check} -body {
    set file [file join $folder latch.sv]
    set handle [open $file w]
    puts $handle "module latch_case(input logic enable, input logic d, output logic q);\n  always_latch if (enable) q = d;\nendmodule"
    close $handle
    set saved $sources
    set sources [list $file]
    set status [catch {synthesise latch_case} message]
    set sources $saved
    list $status [string match {*yosys failed*} $message]
} -result {1 1}

cleanupTests
