# Tests of the delay bench measurements

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts delay.tcl]

# Build an ngspice log with one delay line a code under a tag
proc delay_log {pairs {tag corner}} {
    set lines {"Circuit: * Strobe delay line bench" "Doing analysis at TEMP = 27.000000"}
    foreach {code value} $pairs {
        lappend lines "delay $tag $code 1.37500 $value"
    }
    return [join $lines \n]
}

# Delays that rise by a given step from a given start, at the carry codes
proc ramp {start step} {
    set delays {}
    foreach code [delay::carry_codes] {
        dict set delays $code [expr {$start + $step * $code}]
    }
    return $delays
}

# Reading the delays
test parse-known {three codes read back in picoseconds} -body {
    set delays [delay::parse_delays [delay_log {0 1500.25 1 1506.5 2 1512.75}] corner {0 1 2}]
    list [dict get $delays 0] [dict get $delays 2]
} -result {1500.25 1512.75}

test parse-tags {lines of another tag are left to their own read} -body {
    set text "[delay_log {0 1500 255 3000}]\n[delay_log {0 1600 255 3300} hot]"
    list [dict get [delay::parse_delays $text corner {0 255}] 255] [dict get [delay::parse_delays $text hot {0 255}] 255]
} -result {3000 3300}

test parse-missing {a code that was asked for and not printed fails} -body {
    delay::parse_delays [delay_log {0 1500 2 1512}] corner {0 1 2}
} -returnCodes error -result {no delay for code 1 under corner}

test parse-twice {a code printed twice fails} -body {
    delay::parse_delays [delay_log {0 1500 0 1501}] corner {0}
} -returnCodes error -result {code 0 is reported twice}

test parse-extra {a code that was not asked for fails} -body {
    delay::parse_delays [delay_log {0 1500 7 1540}] corner {0}
} -returnCodes error -result {delays for codes that were not asked for under corner}

test parse-garbled {a delay line cut short fails} -body {
    delay::parse_delays "delay corner 3 1.375" corner {3}
} -returnCodes error -match glob -result {garbled delay line*}

test parse-word {a delay that is not a number fails} -body {
    delay::parse_delays "delay corner 3 1.375 nan(ind)" corner {3}
} -returnCodes error -match glob -result {delay of code 3*not a number}

test parse-lost-edge {a failed measure of the output edge fails} -body {
    delay::parse_delays "delay corner 5 1.375 -1.375e+12" corner {5}
} -returnCodes error -result {the output edge of code 5 was not found}

test parse-lost-input {a failed measure of the input edge fails} -body {
    delay::parse_delays "delay corner 5 -1e+09 1500" corner {5}
} -returnCodes error -result {the input edge of code 5 was not found}

test parse-empty {an empty log fails} -body {
    delay::parse_delays "" corner {0 255}
} -returnCodes error -result {no delay for code 0 under corner}


# Reading the line's energy
test energy-known {the energy of code 255 is read under its tag, not code 0's or another tag's} -body {
    delay::parse_energy "energy corner 0 0.84\nenergy corner 255 1.368\nenergy typical 255 1.5" corner 255
} -result 1.368

test energy-missing {a code without an energy line fails} -body {
    delay::parse_energy "energy corner 0 0.84" corner 255
} -returnCodes error -result {no energy for code 255 under corner}

test energy-twice {an energy printed twice fails} -body {
    delay::parse_energy "energy corner 255 1.3\nenergy corner 255 1.4" corner 255
} -returnCodes error -result {the energy of code 255 is reported twice}

test energy-garbled {an energy line cut short fails} -body {
    delay::parse_energy "energy corner 255" corner 255
} -returnCodes error -match glob -result {garbled energy line*}

test energy-word {an energy that is not a number fails} -body {
    delay::parse_energy "energy corner 255 nan" corner 255
} -returnCodes error -match glob -result {energy of code 255*not a number}

test energy-failed-measure {the charge that a failed measure leaves at 1 gives a negative energy, which fails} -body {
    delay::parse_energy "energy corner 255 -225000000000" corner 255
} -returnCodes error -result {the line drew no energy at code 255}

test energy-control {the settled run integrates the supply over four periods and divides by eight UIs} -body {
    set text [delay::settled_control corner 1.8 {0 255}]
    list [regexp {meas tran charge integ i\(vsupply\) from=1\.71e-08 to=2\.21e-08} $text] \
        [regexp {let energy_pj = -charge \* 1\.8 / 8 \* 1e12} $text]
} -result {1 1}

# Steps at every carry level
test carries-ramp {a ramp of 6 ps steps gives its range, mean and largest step} -body {
    set figures [delay::carry_figures [ramp 1500.0 6.0]]
    list [format %.3f [dict get $figures range_ps]] [format %.3f [dict get $figures step_mean_ps]] \
        [format %.3f [dict get $figures step_max_ps]] [dict get $figures monotonic]
} -result {1530.000 6.000 6.000 1}

test carries-largest-high {the largest step is found at the carry into bit 7} -body {
    set delays [ramp 1500.0 6.0]
    dict set delays 128 [expr {[dict get $delays 127] + 15.0}]
    format %.3f [dict get [delay::carry_figures $delays] step_max_ps]
} -result 15.000

test carries-largest-low {the largest step is found at the carry into bit 0} -body {
    set delays [ramp 1500.0 6.0]
    dict set delays 0 [expr {[dict get $delays 1] - 13.0}]
    format %.3f [dict get [delay::carry_figures $delays] step_max_ps]
} -result 13.000

test carries-double {a carry step twice the others is read as twice} -body {
    set delays [ramp 1500.0 6.0]
    dict set delays 64 [expr {[dict get $delays 63] + 12.0}]
    format %.3f [dict get [delay::carry_figures $delays] step_max_ps]
} -result 12.000

test carries-flat {one carry step of zero is not monotonic} -body {
    set delays [ramp 1500.0 6.0]
    dict set delays 192 [dict get $delays 191]
    dict get [delay::carry_figures $delays] monotonic
} -result 0

test carries-falling {a line whose delay falls with the code is not monotonic and has a negative range} -body {
    set figures [delay::carry_figures [ramp 3000.0 -6.0]]
    list [dict get $figures monotonic] [format %.1f [dict get $figures range_ps]]
} -result {0 -1530.0}

test carries-unbracketed {carry steps that all lie below the mean step fail} -body {
    set delays [ramp 1500.0 6.0]
    dict set delays 255 [expr {[dict get $delays 255] + 300.0}]
    dict set delays 254 [expr {[dict get $delays 254] + 300.0}]
    dict set delays 253 [expr {[dict get $delays 253] + 300.0}]
    delay::carry_figures $delays
} -returnCodes error -match glob -result {the carry steps of * do not bracket the mean step*}

test carries-short {a carry code left out fails} -body {
    set delays [ramp 1500.0 6.0]
    dict unset delays 31
    delay::carry_figures $delays
} -returnCodes error -result {no delay for code 31}

test carries-levels {every carry level has a measured step near each end, bit 7 at the middle} -body {
    lmap pair [delay::carry_pairs] {
        lassign $pair low high
        expr {int(log($high ^ $low) / log(2))}
    }
} -result {0 1 2 3 4 5 6 7 0 1 2 3 4 5 6}

# Choosing the trained codes
test code-near-known {600 ps above code 0 with 6 ps steps is code 100} -body {
    delay::code_near 1500.0 [expr {1500.0 + 255 * 6.0}] 600.0
} -result 100

test code-near-falling {a delay that falls with the code fails} -body {
    delay::code_near 3000.0 1500.0 600.0
} -returnCodes error -result {the delay does not grow from code 0 to code 255}

# Code-0 delay in steps and the tracking law
test offset-known {1000 ps at code 0 and 3000 ps at code 255 is 127.5 steps} -body {
    delay::offset_steps 1000 3000
} -result 127.5

test offset-swapped {swapped ends fail} -body {
    delay::offset_steps 3000 1000
} -returnCodes error -result {code 255 must be slower than code 0, both positive}

test law-scaled-slower {a ring 10 % slower at both ends lowers a code of 100 to 79.32} -body {
    format %.2f [delay::tracked_code 100 1100 3300 1000 3000]
} -result 79.32

test law-scaled-faster {a ring 10 % faster at both ends raises a code of 100 to 125.28} -body {
    format %.2f [delay::tracked_code 100 900 2700 1000 3000]
} -result 125.28

test law-known {code 100 of a 1000 to 3000 ps ring moves to 91.34 when the ring runs 1050 to 3100 ps} -body {
    format %.2f [delay::tracked_code 100 1050 3100 1000 3000]
} -result 91.34

test law-slower-end {a slower code-255 end alone lowers the code} -body {
    format %.2f [delay::tracked_code 100 1000 4000 1000 3000]
} -result 66.67

test law-swapped {swapped ring ends now fail} -body {
    delay::tracked_code 100 3100 1050 1000 3000
} -returnCodes error -result {code 255 must be slower than code 0, both positive}

test law-stopped {a ring that did not run fails} -body {
    delay::tracked_code 100 0 3000 1000 3000
} -returnCodes error -result {code 255 must be slower than code 0, both positive}

test law-model {the bench's law agrees with the model's at three points} -body {
    set python [expr {[file executable [file join $here .. build venv bin python]] ?
        [file join $here .. build venv bin python] : "python3"}]
    set result {}
    foreach {code zero full trained trained_full} {100 1050 3100 1000 3000 20 930 2700 1000 2600 240 870 3900 1000 4100} {
        set model [exec $python [file join $here .. model tracking.py] law $code $zero $full $trained $trained_full]
        lappend result [expr {abs($model - [delay::tracked_code $code $zero $full $trained $trained_full]) < 1e-6}]
    }
    set result
} -result {1 1 1}

test code0-law-slower {the code-0 ring alone 10 % slower lowers a code of 100 to 79.32} -body {
    format %.2f [delay::code0_law_code 100 1100 1000 3000]
} -result 79.32

test code0-law-double {the code-0 ring alone twice as slow halves c + R} -body {
    format %.2f [delay::code0_law_code 100 2000 1000 3000]
} -result -13.75

test code0-law-scaled {with both ends scaled alike the law equals the code-0 ring's} -body {
    expr {abs([delay::tracked_code 100 1100 3300 1000 3000] - [delay::code0_law_code 100 1100 1000 3000]) < 1e-9}
} -result 1

test code0-law-model {the bench's code-0 law agrees with the model's at four points} -body {
    set python [expr {[file executable [file join $here .. build venv bin python]] ?
        [file join $here .. build venv bin python] : "python3"}]
    set result {}
    foreach {code now trained full} {100 1100 1000 3000 20 930 1000 2600 240 870 1000 4100 0 1000 1000 1500} {
        set model [exec $python [file join $here .. model tracking.py] code0 $code $now $trained $full]
        lappend result [expr {abs($model - [delay::code0_law_code $code $now $trained $full]) < 1e-6}]
    }
    set result
} -result {1 1 1 1}

test code0-law-stopped {a code-0 ring that did not run fails} -body {
    delay::code0_law_code 100 0 1000 3000
} -returnCodes error -result {the ring period must be positive}

# Supply and temperature range that tracking covers
test covered-all {a ring within 10 % covers both ends} -body {
    delay::covered_interval {{1.71 1100 3300} {1.8 1000 3000} {1.89 920 2760}} 1.8 200
} -result {1.71 1.89}

test covered-high {a ring 20 % faster at 1.89 V at both ends stops a code of 200 at 1.8647 V} -body {
    lmap value [delay::covered_interval {{1.89 800 2400} {1.71 1100 3300} {1.8 1000 3000}} 1.8 200] {format %.4f $value}
} -result {1.7100 1.8647}

test covered-hot {a ring 30 % slower when hot stops a code of 10 at 52.6 C} -body {
    lmap value [delay::covered_interval {{-40 900 2700} {27 1000 3000} {125 1300 3900}} 27 10] {format %.1f $value}
} -result {-40.0 52.6}

test covered-cold {the same ring reversed in temperature stops the code at 9.5 C} -body {
    lmap value [delay::covered_interval {{-40 1300 3900} {27 1000 3000} {125 900 2700}} 27 10] {format %.1f $value}
} -result {9.5 125.0}

test covered-end-only {a code-255 end 25 % faster at 1.89 V alone stops a code of 200 at 1.8518 V} -body {
    lmap value [delay::covered_interval {{1.71 1000 3000} {1.8 1000 3000} {1.89 1000 2250}} 1.8 200] {format %.4f $value}
} -result {1.7100 1.8518}

test covered-no-training {a training point without a ring period fails} -body {
    delay::covered_interval {{1.71 1100 3300} {1.89 920 2760}} 1.8 200
} -returnCodes error -result {no ring period at the training point 1.8}

# Reading the ring periods
set rings_log "ring nominal 0 period 2400.5\nring nominal 0 divided 19204\nring nominal 255 period 5500\nring hot 0 period 2600"

test rings-known {ring periods are read by tag, code and kind} -body {
    set rings [delay::parse_rings $rings_log {{nominal 0 period} {nominal 255 period} {hot 0 period} {nominal 0 divided}}]
    list [dict get $rings {nominal 0 period}] [dict get $rings {hot 0 period}] [dict get $rings {nominal 0 divided}]
} -result {2400.5 2600 19204}

test rings-missing {a ring that was asked for and not printed fails} -body {
    delay::parse_rings $rings_log {{cold 0 period}}
} -returnCodes error -result {no ring period for cold code 0}

test rings-stopped {a failed measure of the ring fails} -body {
    delay::parse_rings "ring hot 0 period -1e+12" {{hot 0 period}}
} -returnCodes error -result {the ring did not oscillate: ring hot 0 period -1e+12}

test rings-garbled {a ring line cut short fails} -body {
    delay::parse_rings "ring hot 0 2600" {}
} -returnCodes error -result {garbled ring line: ring hot 0 2600}

test rings-word {a ring period that is not a number fails} -body {
    delay::parse_rings "ring hot 0 period nan" {}
} -returnCodes error -match glob -result {*not a number}

test rings-twice {a ring printed twice fails} -body {
    delay::parse_rings "$rings_log\nring hot 0 period 2601" {}
} -returnCodes error -result {ring period of hot code 0 is reported twice}

# Edge displacement when the code steps
proc edge_log {rises falls} {
    set lines {}
    set index 6
    foreach value $rises {
        lappend lines "edge rise $index [expr {$index * 1.25}] $value"
        incr index
    }
    set index 6
    foreach value $falls {
        lappend lines "edge fall $index [expr {$index * 1.25 + 0.625}] $value"
        incr index
    }
    return [join $lines \n]
}

test jump-clean {a clean step of 6 ps moves every edge by at most 6 ps} -body {
    format %.2f [delay::jump_figure [edge_log {1900 1900 1903 1906 1906} {1901 1901 1904 1907 1907}]]
} -result 6.00

test jump-rise {an edge thrown 63 ps late on the rising strobe is found} -body {
    format %.2f [delay::jump_figure [edge_log {1900 1900 1963 1906 1906} {1901 1901 1904 1907 1907}]]
} -result 63.00

test jump-fall-early {an edge thrown 40 ps early on the falling strobe is found} -body {
    format %.2f [delay::jump_figure [edge_log {1900 1900 1903 1906 1906} {1901 1861 1904 1907 1907}]]
} -result 40.00

test jump-own-polarity {each edge is compared with the settled edge of its own polarity} -body {
    format %.2f [delay::jump_figure [edge_log {1900 1900 1906 1906} {1930 1930 1936 1936}]]
} -result 6.00

test jump-garbled {an edge line cut short fails} -body {
    delay::jump_figure "edge rise 6 7.5"
} -returnCodes error -match glob -result {garbled edge line*}

test jump-lost {a failed measure of an output edge fails} -body {
    delay::jump_figure [edge_log {1900 -1e+12 1906} {1901 1901 1907}]
} -returnCodes error -result {the output edge of rise edge 7 was not found}

test jump-short {a run with too few edges fails} -body {
    delay::jump_figure [edge_log {1900 1900} {1901}]
} -returnCodes error -result {the step run needs settled edges of both polarities and edges after them}

test jump-polarity {an unknown polarity fails} -body {
    delay::jump_figure "edge up 6 7.5 1900"
} -returnCodes error -result {unknown edge polarity in: edge up 6 7.5 1900}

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

# Skew between the strobe pairs
test parse-pair-b {pair B's delays are read apart from pair A's} -body {
    set text "[delay_log {0 2050.5 255 4615}]\ndelay_b corner 0 1.75 2043.25\ndelay_b corner 255 1.75 4612"
    list [dict get [delay::parse_delays $text corner {0 255} delay_b] 0] [dict get [delay::parse_delays $text corner {0 255}] 0]
} -result {2043.25 2050.5}

test parse-pair-b-missing {a code without pair B's delay fails} -body {
    delay::parse_delays "[delay_log {0 2050 255 4615}]\ndelay_b corner 0 1.75 2043" corner {0 255} delay_b
} -returnCodes error -result {no delay_b for code 255 under corner}

test pair-skew-known {the largest difference is taken with its sign} -body {
    delay::pair_skew {0 2050.5 32 2400.5 255 4615.0} {0 2045.0 32 2412.0 255 4610.0}
} -result -11.5

test pair-skew-swapped {swapping the pairs turns the sign and keeps the size} -body {
    delay::pair_skew {0 2045.0 32 2412.0 255 4610.0} {0 2050.5 32 2400.5 255 4615.0}
} -result 11.5

test pair-skew-order {the worst code is found in either order of the codes} -body {
    list [delay::pair_skew {0 2060.0 32 2404.0} {0 2045.0 32 2400.0}] \
        [delay::pair_skew {32 2404.0 0 2060.0} {32 2400.0 0 2045.0}] \
        [delay::pair_skew {0 2049.0 32 2420.0} {0 2045.0 32 2400.0}]
} -result {15.0 15.0 20.0}

test pair-skew-codes {pairs measured at different codes fail} -body {
    delay::pair_skew {0 2050.0 32 2400.0} {0 2045.0 64 2700.0}
} -returnCodes error -result {pair A and pair B are measured at different codes}

test pair-skew-word {a delay of pair B that is not a number fails} -body {
    delay::pair_skew {0 2050.0} {0 nan}
} -returnCodes error -match glob -result {pair B delay of code 0*not a number}

test pair-skew-empty {no delays fail} -body {
    delay::pair_skew {} {}
} -returnCodes error -result {no delays of pair A}

test window-pairs {pair B is measured from the falling input to the rising out_n} -body {
    set text [delay::window_control corner 1.8 {0 2000.0} 1]
    list [regexp {meas tran launch when v\(in\)=0.9 fall=4} $text] [regexp {v\(out_n\)=0.9 rise=1 td=} $text] \
        [regexp {echo "delay_b corner 0 } $text] [regexp {v\(out\)=0.9 rise=1 td=} $text]
} -result {1 1 1 1}

test window-single {without pairs only pair A's strobe is measured} -body {
    set text [delay::window_control corner 1.8 {0 2000.0}]
    list [regexp {out_n} $text] [regexp {fall=} $text]
} -result {0 0}

# Stopping the ring runs at their last crossing
test stop-known {two waits start the run, pause it once and end it at the second} -body {
    delay::stop_lines {{v(a) > 0.9} {v(a) < 0.9}} "tran 10p 5n"
} -result {{stop when v(a) > 0.9} {tran 10p 5n} {delete all} {stop when v(a) < 0.9} resume {delete all}}

test stop-empty {a run with nothing to wait for fails} -body {
    delay::stop_lines {} "tran 10p 5n"
} -returnCodes error -result {stop_lines: no condition to wait for}

test stop-ring {the ring run ends at the eighth fall of the ring, not the seventh or ninth} -body {
    set text [delay::ring_control hot 1.8 125 255 5000.0 0]
    list [regexp -all {stop when v\(xring\.ring\) < 0\.9} $text] [regexp -all {stop when v\(xring\.ring\) > 0\.9} $text] \
        [regexp {stop when v\(xring\.ring\) < 0\.9\nresume\ndelete all\n(?!stop)} $text]
} -result {8 8 1}

test stop-divided {the divided run ends at the second rise of the output, after the ring's eighth fall} -body {
    set text [delay::ring_control nominal 1.8 27 0 3500.0 1]
    list [regexp -all {stop when v\(out\) > 0\.9} $text] [regexp -all {stop when v\(out\) < 0\.9} $text] \
        [regexp {stop when v\(out\) > 0\.9\nresume\ndelete all\n(?!stop)} $text] [regexp {rise=2} $text]
} -result {2 2 1 1}

cleanupTests
