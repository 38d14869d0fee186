# Logic bench: reading case outputs and front-end files
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts logic.tcl]
set folder [file join $root build test logic_parse]
file mkdir $folder

# Case outputs
test parse-passed {a passing case gives its verdict and training time} -body {
    set result [logic::parse_case demo "bench: case demo, seed 1\ntrain_us 31.250\nstatus passed demo\nx.sv:9: \$finish called at 5 (1ps)\n"]
    list [dict get $result verdict] [dict get $result train_us]
} -result {passed 31.250}

test parse-verilator {Verilator's finish line is read, not refused} -body {
    set result [logic::parse_case demo "bench: case demo, seed 1\ntrain_us 22.588\nstatus passed demo\n- tests/logic/reicoil_tb.sv:974: Verilog \$finish\n"]
    list [dict get $result verdict] [dict get $result train_us]
} -result {passed 22.588}

test parse-verilator-other {another Verilator message fails} -body {
    logic::parse_case demo "%Error: reicoil_tb.sv:12: Assertion failed\nstatus passed demo\n"
} -returnCodes error -match glob -result {*unparsed line*}

test parse-failed {a failing case is a miss, not an error} -body {
    dict get [logic::parse_case demo "bench: case demo: no mission\nstatus failed demo\n"] verdict
} -result failed

test parse-no-verdict {output that stops before its verdict fails} -body {
    logic::parse_case demo "bench: case demo, seed 1\ntrain_us 31.250\n"
} -returnCodes error -match glob -result {*no verdict*}

test parse-unparsed {an unknown line fails} -body {
    logic::parse_case demo "VVP ERROR: something\nstatus passed demo\n"
} -returnCodes error -match glob -result {*unparsed line*}

test parse-two-verdicts {two verdicts fail} -body {
    logic::parse_case demo "status passed demo\nstatus failed demo\n"
} -returnCodes error -match glob -result {*two verdicts*}

# Front-end files the bench must refuse
proc frontend_case {name edit} {
    global root folder
    puts "logic_parse: front end with $name"
    set text [bench::read_text [file join $root tests cases frontend_synthetic.txt]]
    set path [file join $folder frontend_$name.txt]
    bench::write_text $path [{*}$edit $text]
    set output [exec [file join $folder tb] +verilator+quiet +frontend=$path +case=synthetic 2>@1]
    return [dict get [logic::parse_case $name $output] verdict]
}

proc drop_ring {text} {
    regsub -line {^ring_ps.*$} $text ""
}

proc drop_fall {text} {
    regsub -line {^fall_uv.*$} $text ""
}

proc short_toggle {text} {
    regsub -line {^(toggle_uv)(?: \S+){10}} $text {\1}
}

# Build the testbench as the bench does, in Verilator
puts "logic_parse: building the testbench with Verilator"
logic::build $folder reicoil_tb [concat $logic::sources tests/logic/reicoil_tb.sv] tb

test frontend-garbled {a value that is not a number fails the case} -body {
    frontend_case garbled {string map {"noise_uv 1000" "noise_uv abc"}}
} -result failed

test frontend-unknown-key {an unknown key fails the case} -body {
    frontend_case unknown {string map {"noise_uv 1000" "noise_mv 1"}}
} -result failed

test frontend-missing-key {a missing key fails the case} -body {
    frontend_case missing drop_ring
} -result failed

test frontend-missing-fall {a front end without its falling pulse fails the case} -body {
    frontend_case missing_fall drop_fall
} -result failed

test frontend-short-toggle {a toggling wave shorter than toggle_n fails the case} -body {
    frontend_case short_toggle short_toggle
} -result failed

test frontend-toggle-span {a toggling wave that does not span two UI fails the case} -body {
    frontend_case toggle_span {string map {"ui_ps 625" "ui_ps 600"}}
} -result failed

test frontend-skew-range {a pair skew of a whole UI fails the case} -body {
    frontend_case skew_range {string map {"pair_skew_ps 0" "pair_skew_ps 625"}}
} -result failed

test frontend-missing-file {a missing file fails the case} -body {
    set output [exec [file join $folder tb] +verilator+quiet +frontend=[file join $folder nothing.txt] +case=synthetic 2>@1]
    dict get [logic::parse_case missing_file $output] verdict
} -result failed

test build-error {a source that does not compile fails the build} -body {
    set broken [file join $folder broken.sv]
    bench::write_text $broken "module broken;\n  logic a\nendmodule\n"
    set saved $logic::root
    set logic::root /
    set status [catch {logic::build $folder broken [list [string range $broken 1 end]] broken} message]
    set logic::root $saved
    list $status [string match {verilator failed*} $message]
} -result {1 1}

# Reset test on a copy whose threshold register lacks its reset value
test reset-unknown-counted {a register left out of reset is counted} -body {
    set copy [file join $folder copy]
    file delete -force $copy
    file mkdir [file join $copy rtl] [file join $copy tests logic]
    foreach file [concat $logic::sources tests/logic/reicoil_reset_tb.sv] {
        file copy [file join $root $file] [file join $copy $file]
    }
    set regs [file join $copy rtl reicoil_regs.sv]
    bench::write_text $regs [string map {"threshold <= THRESHOLD_RESET;" ""} [bench::read_text $regs]]
    set saved $logic::root
    set logic::root $copy
    set status [catch {logic::reset_test $folder} count]
    set logic::root $saved
    list $status [expr {$count > 0}]
} -result {0 1}

test reset-clean {the design as it stands has no unknown output} -body {
    logic::reset_test $folder
} -result 0

cleanupTests
