# Tests of the delay bench measurements

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts delay.tcl]

# Build an ngspice log with one delay line a code
proc delay_log {pairs} {
    set lines {"Circuit: * Strobe delay line bench" "Doing analysis at TEMP = 27.000000"}
    foreach {code value} $pairs {
        lappend lines "delay $code 1.37500 $value"
    }
    return [join $lines \n]
}

# Delays that rise by a given step from a given start, codes 0 to 255
proc ramp {start step} {
    set delays {}
    for {set code 0} {$code < 256} {incr code} {
        dict set delays $code [expr {$start + $step * $code}]
    }
    return $delays
}

# Reading the delays
test parse-known {three codes read back in picoseconds} -body {
    set delays [delay::parse_delays [delay_log {0 1500.25 1 1506.5 2 1512.75}] {0 1 2}]
    list [dict get $delays 0] [dict get $delays 2]
} -result {1500.25 1512.75}

test parse-missing {a code that was asked for and not printed fails} -body {
    delay::parse_delays [delay_log {0 1500 2 1512}] {0 1 2}
} -returnCodes error -result {no delay for code 1}

test parse-twice {a code printed twice fails} -body {
    delay::parse_delays [delay_log {0 1500 0 1501}] {0}
} -returnCodes error -result {code 0 is reported twice}

test parse-extra {a code that was not asked for fails} -body {
    delay::parse_delays [delay_log {0 1500 7 1540}] {0}
} -returnCodes error -result {delays for codes that were not asked for}

test parse-garbled {a delay line cut short fails} -body {
    delay::parse_delays "delay 3 1.375" {3}
} -returnCodes error -match glob -result {garbled delay line*}

test parse-word {a delay that is not a number fails} -body {
    delay::parse_delays "delay 3 1.375 nan(ind)" {3}
} -returnCodes error -match glob -result {delay of code 3*not a number}

test parse-lost-edge {a failed measure of the output edge fails} -body {
    delay::parse_delays "delay 5 1.375 -1.375e+12" {5}
} -returnCodes error -result {the output edge of code 5 was not found}

test parse-lost-input {a failed measure of the input edge fails} -body {
    delay::parse_delays "delay 5 -1e+09 1500" {5}
} -returnCodes error -result {the input edge of code 5 was not found}

test parse-empty {an empty log fails} -body {
    delay::parse_delays "" {0 255}
} -returnCodes error -result {no delay for code 0}

# Steps and the sweep figures
test steps-known {steps are the differences in code order} -body {
    delay::steps [dict create 2 1512 0 1500 1 1504]
} -result {4 8}

test steps-gap {a missing code between two others fails} -body {
    delay::steps [dict create 0 1500 1 1504 3 1520]
} -returnCodes error -result {code 2 is missing}

test figures-ramp {a ramp of 6 ps steps gives its range, mean and largest step} -body {
    set figures [delay::sweep_figures [ramp 1500.0 6.0]]
    list [format %.3f [dict get $figures range_ps]] [format %.3f [dict get $figures step_mean_ps]] \
        [format %.3f [dict get $figures step_max_ps]] [dict get $figures monotonic]
} -result {1530.000 6.000 6.000 1}

test figures-largest-late {the largest step is found near code 255} -body {
    set delays [ramp 1500.0 6.0]
    dict set delays 255 [expr {[dict get $delays 254] + 15.0}]
    format %.3f [dict get [delay::sweep_figures $delays] step_max_ps]
} -result 15.000

test figures-largest-early {the largest step is found near code 0} -body {
    set delays [ramp 1500.0 6.0]
    dict set delays 0 [expr {[dict get $delays 1] - 13.0}]
    format %.3f [dict get [delay::sweep_figures $delays] step_max_ps]
} -result 13.000

test figures-flat {one step of zero is not monotonic} -body {
    set delays [ramp 1500.0 6.0]
    dict set delays 101 [dict get $delays 100]
    dict get [delay::sweep_figures $delays] monotonic
} -result 0

test figures-falling {a line whose delay falls with the code is not monotonic and has a negative range} -body {
    set figures [delay::sweep_figures [ramp 3000.0 -6.0]]
    list [dict get $figures monotonic] [format %.1f [dict get $figures range_ps]]
} -result {0 -1530.0}

test figures-short {a sweep without code 255 fails} -body {
    set delays [ramp 1500.0 6.0]
    dict unset delays 255
    delay::sweep_figures $delays
} -returnCodes error -result {a sweep needs codes 0 to 255}

# Choosing the drift code
test code-near-known {600 ps above code 0 with 6 ps steps is code 100} -body {
    delay::code_near 1500.0 [expr {1500.0 + 255 * 6.0}] 600.0
} -result 100

test code-near-falling {a delay that falls with the code fails} -body {
    delay::code_near 3000.0 1500.0 600.0
} -returnCodes error -result {the delay does not grow from code 0 to code 255}

test nearest-below {the nearest code wins when it lies below the target} -body {
    delay::nearest_code [dict create 0 1500.0 99 2098.0 100 2103.0 101 2109.0] 1500.0 600.0
} -result 99

test nearest-above {the nearest code wins when it lies above the target} -body {
    delay::nearest_code [dict create 0 1500.0 99 2094.0 100 2101.0 101 2109.0] 1500.0 600.0
} -result 100

test nearest-none {only code 0 gives nothing to choose} -body {
    delay::nearest_code [dict create 0 1500.0] 1500.0 600.0
} -returnCodes error -result {no code to choose from}

# Typical models from a corner's header
set slow_header {* ss seed none
.param MC_MM_SWITCH=0
.include /kit/combined/continuous/parameters_fet_ss.spice
.include /kit/combined/continuous/parameters_res_high.spice
.include /kit/combined/continuous/parameters_cap_high.spice
.include /kit/combined/continuous/models_fet.spice
.include /kit/combined/corners/ss.spice
.include /kit/combined/corners/ss/specialized_cells.spice
.include /kit/combined/rescap/res_high__cap_high.spice
.include /kit/combined/rescap/res_high__cap_high__lin.spice
.option seed=1
.temp 125
.param vdd=1.71
}

test typical-header {a slow header becomes the typical one} -body {
    set text [delay::typical_header $slow_header 1.8 27]
    list [regexp -all {_ss|_high|/ss[./]|res_high} $text] [regexp -all {parameters_fet_tt|res_nom|cap_nom|corners/tt|res_typical__cap_typical} $text] \
        [regexp -line -inline {^\.temp.*$} $text] [regexp -line -inline {^\.param vdd.*$} $text]
} -result {0 7 {{.temp 27}} {{.param vdd=1.8}}}

test typical-header-no-fet {a header without transistor parameters fails} -body {
    delay::typical_header [regsub {parameters_fet_ss} $slow_header nothing] 1.8 27
} -returnCodes error -match glob -result {the header has no line matching parameters_fet*}

test typical-header-two-temps {a header with two temperatures fails} -body {
    delay::typical_header "$slow_header.temp 27\n" 1.8 27
} -returnCodes error -match glob -result {the header must hold exactly one line*}

test typical-header-no-supply {a header without a supply fails} -body {
    delay::typical_header [regsub {\.param vdd=1.71} $slow_header {}] 1.8 27
} -returnCodes error -match glob -result {the header must hold exactly one line*vdd*}

# Corner conditions from the limits
set limits {kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "row"
}

test corner-typical {the typical corner's supply and temperature} -body {
    set found [delay::corner_conditions $limits tt]
    list [dict get $found vdd] [dict get $found temp]
} -result {1.8 27}

test corner-slow {the slow corner's temperature} -body {
    dict get [delay::corner_conditions $limits ss] temp
} -result 125

test corner-missing {an unknown corner fails} -body {
    delay::corner_conditions $limits nokit
} -returnCodes error -result {no corner named nokit}

test corner-no-temp {a corner without a temperature fails} -body {
    delay::corner_conditions [regsub {temp = 27\n} $limits {}] tt
} -returnCodes error -result {corner tt has no temp}

test corner-twice {a corner defined twice fails} -body {
    delay::corner_conditions "$limits\n\[\[corner\]\]\nname = \"tt\"\nvdd = 1.8\ntemp = 27\n" tt
} -returnCodes error -result {corner tt is defined twice}

# Templates
test template-open {a placeholder left without a value fails} -body {
    delay::fill_template "x @HEADER@ @NETLIST@" [dict create HEADER h]
} -returnCodes error -result {placeholder @NETLIST@ has no value}

cleanupTests
