# Tests of the lane measurements

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

# Compare numbers within a relative tolerance
proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# Read the waveform case once
set table [measure::read_columns [file join $cases waveform.txt]]
set times [measure::column $table time]

# PRBS7
test prbs7-period {PRBS7 repeats after 127 bits and not before} -body {
    set bits [measure::prbs7 254]
    list [expr {[lrange $bits 0 126] eq [lrange $bits 127 253]}] \
        [expr {[lrange $bits 0 62] eq [lrange $bits 63 125]}]
} -result {1 0}

test prbs7-balance {PRBS7 holds 64 ones and 63 zeros a period} -body {
    tcl::mathop::+ {*}[measure::prbs7 127]
} -result 64

test prbs7-start {PRBS7 from all ones starts with six zeros, then a one} -body {
    join [measure::prbs7 14] {}
} -result 00000010000011

test prbs7-recurrence {every PRBS7 bit is the sum of the bits 6 and 7 before it} -body {
    set bits [measure::prbs7 200]
    set wrong 0
    for {set i 7} {$i < 200} {incr i} {
        if {[lindex $bits $i] != ([lindex $bits [expr {$i - 6}]] ^ [lindex $bits [expr {$i - 7}]])} {
            incr wrong
        }
    }
    set wrong
} -result 0

test prbs7-bad-count {a garbled bit count fails} -body {
    measure::prbs7 many
} -returnCodes error -match glob -result {prbs7: bad bit count*}

test prbs7-zero-state {the all-zero state fails} -body {
    measure::prbs7 10 0
} -returnCodes error -match glob -result {*all-zero*}

# Reading waveforms
test read-columns {a wrdata file gives its named columns} -body {
    list [dict keys $table] [llength $times] [lindex [measure::column $table v(sample)] 4]
} -result {{time v(sample) i(vsupply) v(clock)} 11 8.000000e-02}

test read-missing {a missing file fails} -body {
    measure::read_columns [file join $cases no_such_run.txt]
} -returnCodes error -match glob -result {read_columns: no file*}

test read-garbled {a value that is not a number fails} -body {
    measure::read_columns [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*line 3: '0.00000#e+00' is not a number}

test read-ragged {a short row fails} -body {
    measure::read_columns [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*line 3 has 3 values, not 4}

test read-headless {a file without vector names fails} -body {
    measure::read_columns [file join $cases headless.txt]
} -returnCodes error -match glob -result {*no header*}

test column-missing {an absent vector fails} -body {
    measure::column $table v(strobe)
} -returnCodes error -match glob -result {column: no vector 'v(strobe)'*}

# Crossings
test crossings-rise {rising crossings of the clock} -body {
    set edges [measure::crossings $times [measure::column $table v(clock)] 0.9 rise]
    lmap edge $edges {format %.3g $edge}
} -result {1.5e-10 5.5e-10 9.5e-10}

test crossings-fall {falling crossings are not the rising ones} -body {
    set edges [measure::crossings $times [measure::column $table v(clock)] 0.9 fall]
    lmap edge $edges {format %.3g $edge}
} -result {3.5e-10 7.5e-10}

test crossings-direction {an unknown direction fails} -body {
    measure::crossings $times [measure::column $table v(clock)] 0.9 up
} -returnCodes error -match glob -result {*direction 'up'*}

test crossings-lengths {times and values of unequal length fail} -body {
    measure::crossings $times {0 1} 0.5
} -returnCodes error -match glob -result {crossings: 11 times against 2 values}

# Sampling
test sample-between {a value between two points is interpolated} -body {
    set values [measure::sample $times [measure::column $table v(sample)] {3.5e-10 4.5e-10 7.5e-10}]
    lmap value $values {format %.3g $value}
} -result {0.07 0.06 -0.04}

test sample-outside {an instant outside the run fails} -body {
    measure::sample $times [measure::column $table v(sample)] {2e-9}
} -returnCodes error -match glob -result {*outside the run*}

test sample-order {instants out of order fail} -body {
    measure::sample $times [measure::column $table v(sample)] {5e-10 4e-10}
} -returnCodes error -match glob -result {*must ascend}

# Energy from supply charge
test energy-known {2 mA for 1 ns from 1.8 V is 3.6 pJ} -body {
    set energy [measure::supply_energy $times [measure::column $table i(vsupply)] 1.8 0 1e-9]
    near $energy 3.6e-12
} -result 1

test energy-part {a window of 0.25 ns takes a quarter} -body {
    set energy [measure::supply_energy $times [measure::column $table i(vsupply)] 1.8 0.25e-9 0.5e-9]
    near $energy 0.9e-12
} -result 1

test energy-sign {current out of the supply is drawn energy, current into it is not} -body {
    set back [lmap value [measure::column $table i(vsupply)] {expr {-$value}}]
    expr {[measure::supply_energy $times $back 1.8 0 1e-9] < 0}
} -result 1

test integral-triangle {the pulse integrates to its area} -body {
    set area [measure::integral $times [measure::column $table v(sample)] 1e-10 6e-10]
    near $area 2e-11
} -result 1

test energy-window {an empty window fails} -body {
    measure::supply_energy $times [measure::column $table i(vsupply)] 1.8 5e-10 5e-10
} -returnCodes error -match glob -result {*is empty}

test energy-garbled {a garbled supply voltage fails} -body {
    measure::supply_energy $times [measure::column $table i(vsupply)] 1.8V 0 1e-9
} -returnCodes error -match glob -result {*'1.8V' is not a number}

# First-lobe peaks
test peaks-known {each pulse gives its peak and time, signed} -body {
    set peaks [measure::first_lobe_peaks $times [measure::column $table v(sample)] {{4e-10 1} {8e-10 -1}} 1.5e-10]
    lmap peak $peaks {lmap value $peak {format %.3g $value}}
} -result {{0.08 4e-10} {0.05 8e-10}}

test peaks-sign {a pulse of the wrong sign gives its size negative} -body {
    set peaks [measure::first_lobe_peaks $times [measure::column $table v(sample)] {{4e-10 -1}} 1.5e-10]
    format %.3g [lindex $peaks 0 0]
} -result -0.08

test peaks-edge {the lobe of the pulse before, at the window edge, is not taken for the peak} -body {
    set peaks [measure::first_lobe_peaks $times [measure::column $table v(sample)] {{6e-10 1}} 2.5e-10]
    lassign [lindex $peaks 0] value time
    list [expr {abs($value) < 1e-9}] [format %.3g $time]
} -result {1 6e-10}

test peaks-merged {a pulse with no lobe of its own gives its value at its time} -body {
    set peaks [measure::first_lobe_peaks $times [measure::column $table v(sample)] {{6.5e-10 1}} 1.5e-10]
    lmap value [lindex $peaks 0] {format %.3g $value}
} -result {-0.015 6.5e-10}

test peaks-garbled {a pulse without a sign fails} -body {
    measure::first_lobe_peaks $times [measure::column $table v(sample)] {4e-10} 1.5e-10
} -returnCodes error -match glob -result {*is not {time sign}}

test peaks-outside {a pulse whose window leaves the run fails} -body {
    measure::first_lobe_peaks $times [measure::column $table v(sample)] {{9.5e-10 1}} 1.5e-10
} -returnCodes error -match glob -result {*leaves the run}

test smallest-orders {the smallest peak is found in either order} -body {
    list [measure::smallest {0.08 0.05}] [measure::smallest {0.05 0.08}] [measure::smallest {0.07 -0.01 0.06}]
} -result {0.05 0.05 -0.01}

test smallest-empty {no peaks fail} -body {
    measure::smallest {}
} -returnCodes error -result {smallest: no values}

test smallest-garbled {a garbled peak fails} -body {
    measure::smallest {0.08 nan-ish}
} -returnCodes error -match glob -result {*'nan-ish' is not a number}

# Value at the strobe
test nearest-known {the edge nearest each time is found} -body {
    measure::nearest {1e-9 2e-9 3e-9} {1.4e-9 2.6e-9 0.2e-9}
} -result {1e-9 3e-9 1e-9}

test at-strobe-known {the pulse is read at the strobe edge nearest its peak} -body {
    set values [measure::at_strobe $times [measure::column $table v(sample)] {3.5e-10 7.5e-10} {4.2e-10 6.9e-10}]
    lmap value $values {format %.3g $value}
} -result {0.07 -0.04}

test at-strobe-order {instants out of order keep their order} -body {
    set values [measure::at_strobe $times [measure::column $table v(sample)] {3.5e-10 7.5e-10} {6.9e-10 4.2e-10}]
    lmap value $values {format %.3g $value}
} -result {-0.04 0.07}

test nearest-empty {no strobe edges fail} -body {
    measure::nearest {} {1e-9}
} -returnCodes error -result {nearest: no edges}

test nearest-garbled {a garbled time fails} -body {
    measure::nearest {1e-9} {1ns}
} -returnCodes error -match glob -result {*'1ns' is not a number}

# Logic levels and the level rebuild
test logic-levels {levels below 20 % and above 80 % of the supply, x between} -body {
    measure::logic {0.1 1.7 0.9 0.3 1.5} 1.8
} -result {0 1 x 0 1}

test rebuild-known {set gives 1, reset gives 0, neither holds} -body {
    measure::rebuild {0 1 0 0 0 0 1 0} {1 1 1 0 1 1 1 1} 0
} -result {0 1 1 0 0 0 1 1}

test rebuild-initial {the initial level is held until a decision} -body {
    measure::rebuild {0 0 0} {1 1 0} 1
} -result {1 1 0}

test rebuild-swapped {a set read as a reset gives the opposite level} -body {
    measure::rebuild {0 0 0 0} {1 0 1 1} 1
} -result {1 0 0 0}

test rebuild-both {both decisions at once give x and hold the level} -body {
    measure::rebuild {1 1 0} {1 0 1} 0
} -result {1 x 1}

test rebuild-garbled {a decision that is not a bit fails} -body {
    measure::rebuild {0 2} {1 1} 0
} -returnCodes error -match glob -result {*'2' '1' is not*}

test rebuild-lengths {streams of unequal length fail} -body {
    measure::rebuild {0 1 0} {1 1} 0
} -returnCodes error -match glob -result {rebuild: 3 set decisions against 2*}

# Alignment and error count
set sent [measure::prbs7 127]
set received [concat {1 0 1 0 1} $sent {0 0 1 1 0}]

test align-clean {a clean stream aligns at its lag with no errors} -body {
    dict get [measure::align $sent $received {0 1 2 3 4 5 6 7 8 9 10}] lag
} -result 5

test align-counts {errors in the stream are counted at the right lag} -body {
    set damaged $received
    foreach index {12 40 100} {
        lset damaged $index [expr {1 - [lindex $damaged $index]}]
    }
    set result [measure::align $sent $damaged {0 1 2 3 4 5 6 7 8 9 10}]
    list [dict get $result lag] [dict get $result errors] [dict get $result compared]
} -result {5 3 127}

test align-wrong-lag {a lag one bit off gives about half the bits wrong} -body {
    set errors [measure::errors_at $sent $received 6]
    expr {$errors > 50 && $errors < 80}
} -result 1

test align-next {the next best lag of a PRBS7 run is far worse} -body {
    set result [measure::align $sent $received {0 1 2 3 4 5 6 7 8 9 10}]
    expr {[dict get $result next_errors] > 50}
} -result 1

test align-x {an undecided bit counts as an error} -body {
    set damaged $received
    lset damaged 20 x
    dict get [measure::align $sent $damaged {5}] errors
} -result 1

test align-short {a stream too short for every lag fails} -body {
    measure::align $sent [lrange $received 0 100] {0 1 2}
} -returnCodes error -match glob -result {align: no lag*}

test align-empty {nothing sent fails} -body {
    measure::align {} $received {0}
} -returnCodes error -result {align: nothing was sent}

# Segments of a PRBS7 stream
test prbs-segment-first {the first segment settles on the period's last bits and trails to a whole word} -body {
    lassign [measure::prbs_segment $sent 0 32 8 16 17] stream start
    list [llength $stream] $start [lrange $stream 0 7] [expr {[lrange $stream 8 23] eq [lrange $sent 111 126]}] \
        [expr {[lrange $stream 24 55] eq [lrange $sent 0 31]}] [expr {[lrange $stream 56 end] eq [lrange $sent 32 55]}]
} -result {80 24 {0 0 0 0 0 0 0 0} 1 1 1}

test prbs-segment-last {the last segment trails into the next period} -body {
    lassign [measure::prbs_segment $sent 96 31 8 16 17] stream start
    list [llength $stream] [expr {[lrange $stream 8 23] eq [lrange $sent 80 95]}] \
        [expr {[lrange $stream 24 54] eq [lrange $sent 96 126]}] [expr {[lrange $stream 55 end] eq [lrange $sent 0 16]}]
} -result {72 1 1 1}

test prbs-segment-whole {one segment of all 127 bits is the stream of one run} -body {
    lassign [measure::prbs_segment $sent 0 127 8 16 17] stream start
    expr {$stream eq [concat [lrepeat 8 0] [lrange $sent end-15 end] $sent [lrange $sent 0 16]]}
} -result 1

test prbs-segment-outside {bits beyond the period fail} -body {
    measure::prbs_segment $sent 100 32 8 16 17
} -returnCodes error -match glob -result {*not within the 127 bits*}

test prbs-segment-word {compared bits that start off a word fail} -body {
    measure::prbs_segment $sent 0 32 8 15 17
} -returnCodes error -match glob -result {*not at a word*}

test prbs-segment-garbled {a count that is not a count fails} -body {
    measure::prbs_segment $sent 0 thirty 8 16 17
} -returnCodes error -match glob -result {*count 'thirty' is not a count*}

# Segments of a PRBS7 run, each received with the same five bits ahead
set segment_sent [list [lrange $sent 0 31] [lrange $sent 32 63] [lrange $sent 64 95] [lrange $sent 96 126]]
set segment_received [lmap bits $segment_sent {concat {1 0 1 0 1} $bits {0 0 1 1 0 1 1}}]

# Pair each segment's bits sent with its bits received
proc segments {sent received} {
    lmap bits $sent got $received {list $bits $got}
}

test align-segments-clean {clean segments align at their common lag with all bits compared} -body {
    set result [measure::align_segments [segments $segment_sent $segment_received] {0 1 2 3 4 5 6 7 8 9 10}]
    list [dict get $result lag] [dict get $result errors] [dict get $result compared] [expr {[dict get $result next_errors] > 20}]
} -result {5 0 127 1}

test align-segments-counts {errors in every segment add up at the common lag} -body {
    set damaged $segment_received
    lset damaged 0 9 [expr {1 - [lindex $damaged 0 9]}]
    lset damaged 3 30 [expr {1 - [lindex $damaged 3 30]}]
    lset damaged 3 12 x
    set result [measure::align_segments [segments $segment_sent $damaged] {0 1 2 3 4 5 6 7 8 9 10}]
    list [dict get $result lag] [dict get $result errors]
} -result {5 3}

test align-segments-common {a segment that fits best at another lag does not move the common lag} -body {
    set shifted $segment_received
    lset shifted 1 [concat {0} [lindex $segment_received 1]]
    set result [measure::align_segments [segments $segment_sent $shifted] {0 1 2 3 4 5 6 7 8 9 10}]
    list [dict get $result lag] [expr {[dict get $result errors] > 5}]
} -result {5 1}

test align-segments-order {the fewest errors win whichever lag comes first} -body {
    set one [list [list {1 0 1 1} {1 0 1 1 0 1 1 1}]]
    list [dict get [measure::align_segments $one {0 4}] lag] [dict get [measure::align_segments $one {4 0}] lag] \
        [dict get [measure::align_segments [list [list {0 1 1 1} {1 0 1 1 0 1 1 1}]] {0 4}] lag]
} -result {0 0 4}

test align-segments-short {a lag that leaves any segment is skipped, and no lag that fits every segment fails} -body {
    set short $segment_received
    lset short 2 [lrange [lindex $segment_received 2] 0 35]
    measure::align_segments [segments $segment_sent $short] {5 6 7}
} -returnCodes error -match glob -result {align_segments: no lag*}

test align-segments-empty {no segments or a segment that sent nothing fails} -body {
    list [catch {measure::align_segments {} {0}} first] $first \
        [catch {measure::align_segments [list [list {} {1 0}]] {0}} second] $second
} -result {1 {align_segments: no segments} 1 {align_segments: a segment sent nothing}}

test align-segments-garbled {a segment that is not a pair fails} -body {
    measure::align_segments [list {1 0 1}] {0}
} -returnCodes error -match glob -result {*not a {sent received} pair*}

test align-garbled {a sent bit that is not a bit fails} -body {
    measure::align {0 1 y} $received {0}
} -returnCodes error -match glob -result {*sent bit 'y'*}

# Strobe phase and code choice
test phase-known {edges one period apart have their common phase} -body {
    format %.4g [measure::phase {1.1e-9 2.35e-9 3.6e-9} 0.2e-9 1.25e-9]
} -result 9e-10

test phase-wrap {edges either side of the wrap average to the wrap} -body {
    set result [measure::phase {1.24e-9 2.51e-9} 0 1.25e-9]
    expr {$result < 1e-13 || $result > 1.25e-9 - 1e-13}
} -result 1

test phase-spread {edges spread over the period fail} -body {
    measure::phase {0 0.625e-9} 0 1.25e-9
} -returnCodes error -match glob -result {*no common phase}

test unwrap-known {whole periods are added toward the prediction} -body {
    list [format %.4g [measure::unwrap 0.2e-9 1.4e-9 1.25e-9]] [format %.4g [measure::unwrap 1.2e-9 0.1e-9 1.25e-9]]
} -result {1.45e-09 -5e-11}

test wrap-known {a time is wrapped into half a period either side} -body {
    list [format %.3g [measure::wrap 0.7e-9 1.25e-9]] [format %.3g [measure::wrap -0.7e-9 1.25e-9]]
} -result {-5.5e-10 5.5e-10}

test pick-code-known {the code nearest the target is picked, with its error} -body {
    lassign [measure::pick_code {0 255} {100e-12 1000e-12} 552e-12 1.25e-9 0 255] code offset
    list $code [format %.3g $offset]
} -result {128 -2.35e-13}

test pick-code-wrapped {a target a period later picks the same code} -body {
    lindex [measure::pick_code {0 255} {100e-12 1000e-12} 1802e-12 1.25e-9 0 255] 0
} -result 128

test pick-code-lowest {within the tolerance the lowest of two equal phases wins} -body {
    set picks {}
    foreach target {552e-12 1802e-12} {
        lappend picks [lindex [measure::pick_code {0 255} {100e-12 2600e-12} $target 1.25e-9 0 255 5e-12] 0]
    }
    set picks
} -result {46 46}

test pick-code-best {with no tolerance the nearest code wins over a lower one} -body {
    lindex [measure::pick_code {0 255} {100e-12 2600e-12} 560e-12 1.25e-9 0 255] 0
} -result 47

test pick-code-order {codes out of order fail} -body {
    measure::pick_code {255 0} {1000e-12 100e-12} 550e-12 1.25e-9 0 255
} -returnCodes error -match glob -result {*do not ascend}

test pick-code-span {codes that do not span the range fail} -body {
    measure::pick_code {0 128} {100e-12 550e-12} 550e-12 1.25e-9 0 255
} -returnCodes error -match glob -result {*do not span*}

# Sampling margins with the hold rule
test margins-known {detect from each pulse's own sign, hold from the threshold opposite the held level} -body {
    lassign [measure::sampling_margins {0.060 0.010 -0.045 -0.020} {1 0 -1 0} {1 1 0 0} 0.025] detect hold
    list [format %.3f $detect] [format %.3f $hold]
} -result {0.020 0.035}

test margins-same-side {an idle UI past the threshold of its own level is no hold error} -body {
    lindex [measure::sampling_margins {0.060 0.040 -0.060 -0.040} {1 0 -1 0} {1 1 0 0} 0.025] 1
} -result 0.065

test margins-levels {a rise that leaves the level at 0 fails} -body {
    measure::sampling_margins {0.060 0.040 -0.060 -0.010} {1 0 -1 0} {0 0 0 0} 0.025
} -returnCodes error -match glob -result {*cannot leave the level*}

test margins-opposite-level {an idle UI at level 0 reading +40 mV is 15 mV past the threshold} -body {
    format %.3f [lindex [measure::sampling_margins {-0.060 0.040 0.060 0.010} {-1 0 1 0} {0 0 1 1} 0.025] 1]
} -result -0.015

test margins-worst-either-order {the smallest detect and hold win in both orders} -body {
    set first [measure::sampling_margins {0.030 0.080 0.005 0.015} {1 1 0 0} {1 1 1 1} 0.025]
    set second [measure::sampling_margins {0.080 0.030 0.015 0.005} {1 1 0 0} {1 1 1 1} 0.025]
    list [lmap value $first {format %.3f $value}] [lmap value $second {format %.3f $value}]
} -result {{0.005 0.030} {0.005 0.030}}

test margins-ragged {lists of unequal length fail} -body {
    measure::sampling_margins {0.06 0.01} {1 0 0} {1 1 1} 0.025
} -returnCodes error -match glob -result {*values*}

test margins-garbled {a value that is not a number fails} -body {
    measure::sampling_margins {0.06 0.0x1} {1 0} {1 1} 0.025
} -returnCodes error -match glob -result {*not a number*}

test margins-no-idle {a run without an idle UI fails} -body {
    measure::sampling_margins {0.06 -0.06} {1 -1} {1 0} 0.025
} -returnCodes error -match glob -result {*with and without*}

test margins-threshold {a threshold that is not positive fails} -body {
    measure::sampling_margins {0.06 0.01} {1 0} {1 1} -0.025
} -returnCodes error -match glob -result {*not positive*}

cleanupTests
