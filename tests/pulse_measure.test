# Tests of the pulse measurements

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pulse.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1)}]

# Sample a raised-cosine pulse every 2 ps from 0 to 3 ns
# The pulse starts at 0.5 ns and is signed. A dip before it and a ring after it, which starts
# against the pulse, can be added, each in A.
proc raised {rise fall peak {sign 1} {dip 0} {ring 0}} {
    global pi
    set start 0.5e-9
    set top [expr {$start + $rise}]
    set end [expr {$top + $fall}]
    set times {}
    set values {}
    for {set n 0} {$n <= 1500} {incr n} {
        set t [expr {$n * 2e-12}]
        if {$t < $start} {
            set value [expr {$t > $start - 200e-12 ? -$dip * sin($pi * ($start - $t) / 200e-12) : 0.0}]
        } elseif {$t < $top} {
            set value [expr {$peak * (1 - cos($pi * ($t - $start) / $rise)) / 2}]
        } elseif {$t < $end} {
            set value [expr {$peak * (1 + cos($pi * ($t - $top) / $fall)) / 2}]
        } else {
            set value [expr {-$ring * sin(2 * $pi * 2.6e9 * ($t - $end)) * exp(-($t - $end) / 0.6e-9)}]
        }
        lappend times $t
        lappend values [expr {$sign * $value}]
    }
    return [list $times $values]
}

# Measure a pulse and give its figures in ps, mA, pC and mA/ns
proc figures {times values sign} {
    set shape [pulse::shape $times $values $sign 0 3e-9]
    return [list \
        [format %.0f [expr {[dict get $shape rise] * 1e12}]] \
        [format %.0f [expr {[dict get $shape fall] * 1e12}]] \
        [format %.0f [expr {[dict get $shape length] * 1e12}]] \
        [format %.2f [expr {[dict get $shape peak] * 1e3}]] \
        [format %.2f [expr {[dict get $shape charge] * 1e12}]] \
        [format %.0f [expr {[dict get $shape didt] * 1e-6}]]]
}

# Edge share
test share-raised {10 to 90 % of a raised-cosine edge takes 0.590 of it} -body {
    format %.4f [pulse::edge_share 0.1 0.9]
} -result 0.5903

# Pulse shape
# A raised cosine of 250 and 450 ps and 22 mA is 599.5 ps long between its 5 % points,
# carries 22 mA times 350 ps and rises at most 22 mA times pi / 500 ps.
test shape-known {a raised-cosine pulse reads back its own edges, peak, charge and slope} -body {
    figures {*}[raised 250e-12 450e-12 22e-3] 1
} -result {250 450 600 22.00 7.70 138}

test shape-double {a rise twice as long reads twice as long} -body {
    figures {*}[raised 500e-12 450e-12 22e-3] 1
} -result {500 450 814 22.00 10.45 77}

test shape-swapped {swapped edges read swapped} -body {
    figures {*}[raised 450e-12 250e-12 22e-3] 1
} -result {450 250 600 22.00 7.70 138}

test shape-half {a pulse of half the current reads half the peak, charge and slope} -body {
    figures {*}[raised 250e-12 450e-12 11e-3] 1
} -result {250 450 600 11.00 3.85 69}

test shape-negative {a negative pulse measured as negative reads as the positive one} -body {
    figures {*}[raised 250e-12 450e-12 22e-3 -1] -1
} -result {250 450 600 22.00 7.70 138}

test shape-wrong-sign {a negative pulse measured as positive fails} -body {
    figures {*}[raised 250e-12 450e-12 22e-3 -1] 1
} -returnCodes error -result {shape: no pulse of sign +1 from 0.0000 to 3.0000 ns}

test shape-surroundings {a dip before the pulse and a ring after it change nothing} -body {
    figures {*}[raised 250e-12 450e-12 22e-3 1 1e-3 0.5e-3] 1
} -result {250 450 600 22.00 7.70 138}

test shape-cut {a pulse whose fall leaves the window fails} -body {
    lassign [raised 250e-12 450e-12 22e-3] times values
    pulse::shape $times $values 1 0 1e-9
} -returnCodes error -result {shape: the pulse at 0.7500 ns does not pass 5 % of its peak on both sides within the window}

test shape-sign {a sign that is not 1 or -1 fails} -body {
    lassign [raised 250e-12 450e-12 22e-3] times values
    pulse::shape $times $values 2 0 3e-9
} -returnCodes error -result {shape: sign '2' is not 1 or -1}

test shape-outside {a window beyond the run fails} -body {
    lassign [raised 250e-12 450e-12 22e-3] times values
    pulse::shape $times $values 1 1e-9 4e-9
} -returnCodes error -result {window: 1.0000 to 4.0000 ns is not inside the run}

test window-edges {a window keeps the samples on and either side of its ends} -body {
    lassign [pulse::window {0 1 2 3 4 5} {10 11 12 13 14 15} 1.5 3.5] times values
    list $times $values
} -result {{1 2 3 4} {11 12 13 14}}

# Picking the worse sign
test deviation-second {the second pulse's deviation wins when it is larger} -body {
    format %.2f [pulse::deviation_pct {250e-12 280e-12} {250e-12 260e-12}]
} -result 7.69

test deviation-first {the first pulse's deviation wins in the other order, with its sign} -body {
    format %.2f [pulse::deviation_pct {230e-12 262e-12} {250e-12 260e-12}]
} -result -8.00

test deviation-own-typical {each value is taken against its own typical value, not the other's} -body {
    format %.2f [pulse::deviation_pct {252e-12 268e-12} {252e-12 268e-12}]
} -result 0.00

test deviation-double {a value twice its typical reads 100 %} -body {
    format %.1f [pulse::deviation_pct {500e-12 260e-12} {250e-12 260e-12}]
} -result 100.0

test deviation-count {values without a typical value fail} -body {
    pulse::deviation_pct {250e-12 260e-12} {250e-12}
} -returnCodes error -match glob -result {*values against*}

test deviation-garbled {a garbled value fails} -body {
    pulse::deviation_pct {abc 260e-12} {250e-12 260e-12}
} -returnCodes error -match glob -result *

test farthest-late {the value farther from the target wins when it comes last} -body {
    pulse::farthest {240e-12 265e-12} 250e-12
} -result 265e-12

test farthest-early {the value farther from the target wins when it comes first} -body {
    pulse::farthest {265e-12 240e-12} 250e-12
} -result 265e-12

test farthest-below {a peak below the target wins in both orders} -body {
    list [pulse::farthest {20e-3 23.5e-3} 22e-3] [pulse::farthest {23.5e-3 20e-3} 22e-3]
} -result {20e-3 20e-3}

test farthest-longest {from zero, the longer pulse wins in both orders} -body {
    list [pulse::farthest {584e-12 591e-12} 0] [pulse::farthest {591e-12 584e-12} 0]
} -result {591e-12 591e-12}

test smallest-slope {the smaller slope wins in both orders} -body {
    list [measure::smallest {164e6 139e6}] [measure::smallest {139e6 164e6}]
} -result {139e6 139e6}

test farthest-empty {no values fail} -body {
    pulse::farthest {} 0
} -returnCodes error -result {farthest: no values}

test farthest-garbled {a value that is not a number fails} -body {
    pulse::farthest {250e-12 2.5e-10ps} 250e-12
} -returnCodes error -result {farthest: '2.5e-10ps' is not a number}

# Crowbar charge
# Each current is a trapezoid with 10 ps ramps on a 1 ps grid: a source of 10 mA from 1.00 to
# 1.10 ns and a low side of 5 mA from 1.05 to 1.20 ns. Both conduct 5 mA from 1.05 to 1.10 ns,
# with 25 fC on the low side's ramp and 37.5 fC on the source's, 312.5 fC in all.
proc leg {start stop current} {
    set values {}
    for {set n 0} {$n <= 2000} {incr n} {
        if {$n <= $start - 10 || $n >= $stop + 10} {
            lappend values 0.0
        } elseif {$n < $start} {
            lappend values [expr {$current * ($n - $start + 10) / 10.0}]
        } elseif {$n <= $stop} {
            lappend values $current
        } else {
            lappend values [expr {$current * ($stop + 10 - $n) / 10.0}]
        }
    }
    return $values
}
set grid {}
for {set n 0} {$n <= 2000} {incr n} {
    lappend grid [expr {$n * 1e-12}]
}

test overlap-known {a leg whose two sides conduct together passes their common current} -body {
    format %.1f [expr {[pulse::overlap $grid [leg 1000 1100 10e-3] [leg 1050 1200 5e-3] 0 2e-9] * 1e15}]
} -result 312.5

test overlap-order {the two sides can be given in either order} -body {
    format %.1f [expr {[pulse::overlap $grid [leg 1050 1200 5e-3] [leg 1000 1100 10e-3] 0 2e-9] * 1e15}]
} -result 312.5

test overlap-double {twice the low-side current doubles the overlap while it stays under the source} -body {
    format %.1f [expr {[pulse::overlap $grid [leg 1000 1100 20e-3] [leg 1050 1200 10e-3] 0 2e-9] * 1e15}]
} -result 625.0

test overlap-apart {sides that conduct one after the other pass nothing} -body {
    format %.1f [expr {[pulse::overlap $grid [leg 1000 1100 10e-3] [leg 1200 1300 5e-3] 0 2e-9] * 1e15}]
} -result 0.0

test overlap-backwards {a low side that conducts backwards passes nothing from the source} -body {
    format %.1f [expr {[pulse::overlap $grid [leg 1000 1100 10e-3] [leg 1000 1100 -5e-3] 0 2e-9] * 1e15}]
} -result 0.0

test overlap-window {only the part inside the window counts} -body {
    format %.1f [expr {[pulse::overlap $grid [leg 1000 1100 10e-3] [leg 1050 1200 5e-3] 1.075e-9 2e-9] * 1e15}]
} -result 162.5

test overlap-lengths {currents of unequal length fail} -body {
    pulse::overlap {0 1 2} {0 1} {0 1 2} 0 2
} -returnCodes error -result {overlap: 3 times against 2 and 3 values}

# Stream and data
test stream-spans {sections give their first and last bits} -body {
    lassign [pulse::stream {lead {0 0} up {1 1 1} down {0}}] bits spans
    list [join $bits {}] $spans
} -result {001110 {lead {0 1} up {2 4} down {5 5}}}

test stream-bit {a bit that is not 0 or 1 fails} -body {
    pulse::stream {lead {0 2}}
} -returnCodes error -result {stream: bit '2' of section lead is not 0 or 1}

test stream-empty {an empty section fails} -body {
    pulse::stream {lead {0} gap {}}
} -returnCodes error -result {stream: section gap is empty}

test edges-toggle {1010 after zeros gives an edge every bit, rising first} -body {
    pulse::edges {0 0 1 0 1 0 0} 2 6
} -result {{2 1} {3 -1} {4 1} {5 -1}}

test edges-pairs {0110 gives an edge every second bit} -body {
    pulse::edges {0 0 1 1 0 0 1 1 0} 1 8
} -result {{2 1} {4 -1} {6 1} {8 -1}}

test launch-time {bit n leaves at the middle of clock edge n} -body {
    list [format %.1f [expr {[pulse::launch 0] * 1e12}]] [format %.1f [expr {[pulse::launch 3] * 1e12}]]
} -result {1020.0 2895.0}

test data-split {even bits go to d0 and odd bits to d1, changing in the low phase before their period} -body {
    set lines [split [pulse::data_lines {0 0 1 0 1 1 0 1} 1.8] \n]
    list [lindex $lines 0] [lindex $lines 2]
} -result {{v_d0 d0_source 0 pwl(0 0 1.9375e-09 0 1.9775e-09 1.8 4.4375e-09 1.8 4.4775e-09 0)} {v_d1 d1_source 0 pwl(0 0 3.1875e-09 0 3.2275e-09 1.8)}}

test data-source {each input is driven through 200 ohm} -body {
    lsearch -all -inline [split [pulse::data_lines {0 0 1 0} 1.8] \n] r_*
} -result {{r_d0 d0_source d0 200} {r_d1 d1_source d1 200}}

test data-first {a change before the run starts fails} -body {
    set pulse::phase800 0.2e-9
    pulse::data_lines {0 1 0 0} 1.8
} -cleanup {
    set pulse::phase800 1e-9
} -returnCodes error -result {data_lines: bit 1 would change d1 before the run starts}

# Late streams and tap codes
test late-one {a stream one UI late starts with a zero and drops its last bit} -body {
    list [pulse::late {1 0 1 1} 1] [pulse::late {1 0 1 1} 2] [pulse::late {1 0 1 1} 0]
} -result {{0 1 0 1} {0 0 1 0} {1 0 1 1}}

test late-bad {a delay that is not a whole number of bits fails} -body {
    pulse::late {1 0} 1.5
} -returnCodes error -result {late: bad delay '1.5'}

test data-late {a late stream drives its own mux inputs} -body {
    lsearch -all -inline [split [pulse::data_lines {0 0 1 0} 1.8 late1_] \n] r_*
} -result {{r_late1_d0 late1_d0_source late1_d0 200} {r_late1_d1 late1_d1_source late1_d1 200}}

test taps-known {sign and size bits become static sources, most significant bit first} -body {
    pulse::tap_lines {tap1 {1 12} tap2 {0 3}} 1.8
} -result {v_tap1_s tap1_s 0 dc 1.8
v_tap1_3 tap1_3 0 dc 1.8
v_tap1_2 tap1_2 0 dc 1.8
v_tap1_1 tap1_1 0 dc 0
v_tap1_0 tap1_0 0 dc 0
v_tap2_s tap2_s 0 dc 0
v_tap2_3 tap2_3 0 dc 0
v_tap2_2 tap2_2 0 dc 0
v_tap2_1 tap2_1 0 dc 1.8
v_tap2_0 tap2_0 0 dc 1.8}

test taps-size {a size beyond 4 bits fails} -body {
    pulse::tap_lines {tap1 {0 16} tap2 {0 3}} 1.8
} -returnCodes error -result {tap_lines: tap1 size '16' is not 0 to 15}

test taps-sign {a sign that is not 0 or 1 fails} -body {
    pulse::tap_lines {tap1 {0 4} tap2 {-1 3}} 1.8
} -returnCodes error -result {tap_lines: tap2 sign '-1' is not 0 or 1}

test taps-missing {a missing tap group fails} -body {
    pulse::tap_lines {tap1 {0 4}} 1.8
} -returnCodes error -result {tap_lines: no code for tap2}

test taps-weight {sign 1 turns a tap against its edge} -body {
    list [pulse::tap_weight {0 4}] [pulse::tap_weight {1 15}]
} -result {4 -15}

# Received pulse and cursors
# A triangle of 100 ps half-width peaks 800 ps after a launch at 1 ns, and a triangle for each cursor
# follows at whole UI after it, so the wave at each strobe is exactly its cursor. The 2.5 ps grid
# holds every apex.
proc received_wave {peak sign cursors} {
    set apexes [list 1.8e-9]
    set heights [list $peak]
    set k 0
    foreach cursor $cursors {
        incr k
        lappend apexes [expr {1.8e-9 + $k * 625e-12}]
        lappend heights [expr {$peak * $cursor / 100.0}]
    }
    set times {}
    set values {}
    for {set n 0} {$n <= 2400} {incr n} {
        set t [expr {$n * 2.5e-12}]
        set value 0.0
        foreach apex $apexes height $heights {
            set distance [expr {abs($t - $apex)}]
            if {$distance < 100e-12} {
                set value [expr {$value + $height * (1 - $distance / 100e-12)}]
            }
        }
        lappend times $t
        lappend values [expr {$sign * $value}]
    }
    return [list $times $values]
}

# Read the peak in mV, its time in ns and the cursors in % of a received wave
proc received_figures {times values sign} {
    lassign [pulse::received_peak $times $values $sign 1e-9] peak peak_time
    set cursors [pulse::cursors $times $values $sign $peak $peak_time 3]
    return [list [format %.1f [expr {$peak * 1e3}]] [format %.3f [expr {$peak_time * 1e9}]] \
        {*}[lmap cursor $cursors {format %.2f $cursor}]]
}

test received-known {a pulse with known cursors reads back its peak, peak time and cursors} -body {
    received_figures {*}[received_wave 0.08 1 {21.5 -3 1}] 1
} -result {80.0 1.800 21.50 -3.00 1.00}

test received-double {cursors twice as large read twice as large} -body {
    received_figures {*}[received_wave 0.08 1 {43 -6 2}] 1
} -result {80.0 1.800 43.00 -6.00 2.00}

test received-half {a pulse of half the height reads the same cursors} -body {
    received_figures {*}[received_wave 0.04 1 {21.5 -3 1}] 1
} -result {40.0 1.800 21.50 -3.00 1.00}

test received-negative {a negative pulse measured as negative reads as the positive one} -body {
    received_figures {*}[received_wave 0.08 -1 {21.5 -3 1}] -1
} -result {80.0 1.800 21.50 -3.00 1.00}

test received-wrong-sign {a pulse measured with the wrong sign fails} -body {
    received_figures {*}[received_wave 0.08 1 {21.5 3 1}] -1
} -returnCodes error -result {received_peak: no lobe of sign -1 within 4 UI of 1.0000 ns}

test cursors-peak {a peak that is not positive fails} -body {
    lassign [received_wave 0.08 1 {21.5 -3 1}] times values
    pulse::cursors $times $values 1 0 1.8e-9 3
} -returnCodes error -result {cursors: peak '0' is not positive}

test cursors-outside {a cursor beyond the run fails} -body {
    lassign [received_wave 0.08 1 {21.5 -3 1}] times values
    pulse::cursors $times $values 1 0.08 5.5e-9 3
} -returnCodes error -match glob -result {sample: * lies outside the run*}

test hold-known {the hold-side sum adds the cursors' magnitudes} -body {
    format %.2f [pulse::hold_isi {21.5 -3 1}]
} -result 25.50

test hold-double {twice the cursors give twice the sum} -body {
    format %.2f [pulse::hold_isi {43 -6 2}]
} -result 51.00

test hold-empty {no cursors fail} -body {
    pulse::hold_isi {}
} -returnCodes error -result {hold_isi: no cursors}

test hold-garbled {a cursor that is not a number fails} -body {
    pulse::hold_isi {21.5 -3%}
} -returnCodes error -result {hold_isi: '-3%' is not a number}

test cursor-worse {the cursor farther from zero wins in both orders, keeping its sign} -body {
    list [pulse::farthest {-3.2 2.1} 0] [pulse::farthest {2.1 -3.2} 0]
} -result {-3.2 -3.2}

test received-first-lobe {a later lobe that rings higher does not take the first lobe's place} -body {
    received_figures {*}[received_wave 0.06 1 {0 150 0}] 1
} -result {60.0 1.800 0.00 150.00 0.00}

test received-first-higher {a first lobe higher than a later one is found as well} -body {
    received_figures {*}[received_wave 0.09 1 {0 66.67 0}] 1
} -result {90.0 1.800 0.00 66.67 0.00}

test received-bad-sign {a sign that is not 1 or -1 fails} -body {
    lassign [received_wave 0.08 1 {21.5 -3 1}] times values
    pulse::received_peak $times $values 2 1e-9
} -returnCodes error -result {received_peak: sign '2' is not 1 or -1}

# Crossing of a received pulse
test crossing-known {a triangle of 80 mV crosses 40 mV 50 ps before its apex} -body {
    lassign [received_wave 0.08 1 {0 0 0}] times values
    format %.1f [expr {[pulse::rising_crossing $times $values 1 0.04 1e-9 3e-9] * 1e12}]
} -result 1750.0

test crossing-later {a pulse that comes 20 ps later crosses 20 ps later} -body {
    lassign [received_wave 0.08 1 {0 0 0}] times values
    set shifted [lmap time $times {expr {$time + 20e-12}}]
    format %.1f [expr {[pulse::rising_crossing $shifted $values 1 0.04 1e-9 3e-9] * 1e12}]
} -result 1770.0

test crossing-negative {a negative pulse crosses as the positive one when measured as negative} -body {
    lassign [received_wave 0.08 -1 {0 0 0}] times values
    format %.1f [expr {[pulse::rising_crossing $times $values -1 0.04 1e-9 3e-9] * 1e12}]
} -result 1750.0

test crossing-none {a pulse that never reaches the level fails} -body {
    lassign [received_wave 0.03 1 {0 0 0}] times values
    pulse::rising_crossing $times $values 1 0.04 1e-9 3e-9
} -returnCodes error -result {rising_crossing: the wave of sign +1 does not rise through 0.04 from 1.0000 to 3.0000 ns}

# Device count
test count-known {two leaves of three kit devices and a resistor give seven, wire loads aside} -body {
    list [pulse::device_count [list [pulse::read_text [file join $cases device_count.spice]]] upper] \
        [pulse::device_count [list [pulse::read_text [file join $cases device_count.spice]]] leaf]
} -result {7 3}

test count-split {subcircuits spread over two texts are found in either order} -body {
    set text [pulse::read_text [file join $cases device_count.spice]]
    set split [string first ".subckt upper" $text]
    set first [string range $text 0 $split-1]
    set second [string range $text $split end]
    list [pulse::device_count [list $first $second] upper] [pulse::device_count [list $second $first] upper]
} -result {7 7}

test count-unknown {an instance of a subcircuit that no text defines fails} -body {
    pulse::device_count [list [pulse::read_text [file join $cases device_count.spice]]] broken
} -returnCodes error -result {device_count: no subcircuit nosuchcell under broken}

test count-missing {a top that no text defines fails} -body {
    pulse::device_count [list [pulse::read_text [file join $cases device_count.spice]]] tx_lane
} -returnCodes error -result {device_count: no subcircuit tx_lane}

# Tap steps
# Currents of a tap whose codes 0 to 15 are given in steps of 0.26 mA, against a main current of 20 mA
proc tap_currents {group codes {negative -15}} {
    set currents [dict create main 20e-3]
    set code 0
    foreach value $codes {
        dict set currents ${group}_$code [expr {$value * 0.26e-3}]
        incr code
    }
    dict set currents ${group}_-15 [expr {$negative * 0.26e-3}]
    return $currents
}

proc steps_figures {currents group} {
    set steps [pulse::tap_steps $currents $group]
    return [list [format %.3f [dict get $steps lsb_pct]] [format %.3f [dict get $steps dnl]] \
        [format %.2f [dict get $steps sign_error_pct]]]
}

set linear {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}

test steps-known {a linear tap of 0.26 mA a code reads 1.3 % a step and no error} -body {
    steps_figures [tap_currents tap1 $linear] tap1
} -result {1.300 0.000 0.00}

test steps-double {steps twice as large read twice the step} -body {
    steps_figures [tap_currents tap1 [lmap code $linear {expr {2 * $code}}] -30] tap1
} -result {2.600 0.000 0.00}

test steps-worst-early {the larger step error wins when it comes first} -body {
    steps_figures [tap_currents tap2 {0 1 2 3 4 5 6 7 8.5 9.2 10 11 12 13 14 15}] tap2
} -result {1.300 0.500 0.00}

test steps-worst-late {the larger step error wins when it comes last, keeping its sign} -body {
    steps_figures [tap_currents tap2 {0 1 2 3 4 5 6 7 8.2 9.5 10 11 12 13 14 15}] tap2
} -result {1.300 -0.500 0.00}

test steps-sign {a negative code that falls 2 % short reads 2 %} -body {
    steps_figures [tap_currents tap1 $linear -14.7] tap1
} -result {1.300 0.000 2.00}

test steps-reversed {a tap that pushes against the main pulse at code 15 fails} -body {
    pulse::tap_steps [tap_currents tap1 [lmap code $linear {expr {-$code}}] 15] tap1
} -returnCodes error -result {tap_steps: tap1 at code 15 gives -0.0039 A, not a push the main pulse's way}

test steps-main {a main current that flows backwards fails} -body {
    set currents [tap_currents tap1 $linear]
    dict set currents main -20e-3
    pulse::tap_steps $currents tap1
} -returnCodes error -result {tap_steps: the main current -0.02 A does not flow from coil_p to coil_n}

test tap-log-known {the tap run's log reads back every state} -body {
    set currents [pulse::tap_currents [pulse::read_text [file join $cases tap_run.log]]]
    list [dict size $currents] [steps_figures $currents tap1] [steps_figures $currents tap2]
} -result {35 {1.300 0.000 0.00} {1.300 4.000 2.00}}

test tap-log-missing {a log without one state fails} -body {
    pulse::tap_currents [pulse::read_text [file join $cases tap_run_missing.log]]
} -returnCodes error -result {tap_currents: no current for state tap2_7}

test tap-log-garbled {a garbled current fails} -body {
    pulse::tap_currents [pulse::read_text [file join $cases tap_run_garbled.log]]
} -returnCodes error -result {tap state tap1_3: '7.8e-04x' is not a number}

test tap-states {the tap run holds the main state and 17 states of each tap} -body {
    set states [pulse::tap_states]
    list [llength $states] [lindex $states 0] [lindex $states 17] [lindex $states end]
} -result {35 {main {p1 p2 p3 p4} 0 0} {tap1_-15 {tap1_p1 tap1_p2 tap1_p3 tap1_p4} 1 15} {tap2_-15 {tap2_p1 tap2_p2 tap2_p3 tap2_p4} 1 15}}

# Reading the waves
test read-known {a wave file reads back by column} -body {
    set table [pulse::read_waves [file join $cases pulse_waves.txt]]
    list [dict keys $table] [lindex [dict get $table coil] 2] [lindex [dict get $table low_n] 1] \
        [lindex [dict get $table sample] 1]
} -result {{time coil bridge shaper source_p low_p source_n low_n sample} 2.0000000000e-03 1.0000000000e-03 3.0000000000e-03}

test read-missing {a missing wave file fails} -body {
    pulse::read_waves [file join $cases no_such_pulse.txt]
} -returnCodes error -match glob -result {cannot read */no_such_pulse.txt}

test read-garbled {a garbled value fails} -body {
    pulse::read_waves [file join $cases pulse_garbled.txt]
} -returnCodes error -match glob -result {read_columns: *pulse_garbled.txt line 3: '1.2000000000x-03' is not a number}

test read-nan {a value that is not finite fails} -body {
    pulse::read_waves [file join $cases pulse_nan.txt]
} -returnCodes error -match glob -result {read_waves: *pulse_nan.txt holds '-nan'}

test read-columns {a file without every column fails} -body {
    pulse::read_waves [file join $cases pulse_columns.txt]
} -returnCodes error -match glob -result {read_waves: *pulse_columns.txt has columns 'time coil bridge shaper source_p low_p source_n low_n', not *}

test read-backwards {time that goes back fails} -body {
    pulse::read_waves [file join $cases pulse_backwards.txt]
} -returnCodes error -match glob -result {read_waves: time goes back from 2.0000000000e-12 to 1.0000000000e-12 in *}

# Deck and corner
test template-open {a placeholder left open fails} -body {
    pulse::fill_template "@HEADER@ @STIMULUS@" {HEADER h.spice}
} -returnCodes error -result {placeholder @STIMULUS@ has no value}

test environment-missing {a missing corner setting fails} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    pulse::environment_value SIGNOFF_NETLIST
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_NETLIST is not set}

# Running ngspice
set scratch [file join $here .. build test pulse]
file delete -force $scratch
file mkdir $scratch

# Write a deck that ends with the given control lines
proc deck {name lines} {
    global scratch
    set path [file join $scratch $name.sp]
    pulse::write_text $path "$name\nr1 a 0 1k\nv1 a 0 1\n.control\n[join $lines \n]\n.endc\n.end\n"
    return [list $path [file join $scratch $name.log] pulse_run_complete]
}

test run-unfinished {a run that does not reach its end marker fails beside one that does} -body {
    bench::run_side_by_side [list [deck complete {op {echo pulse_run_complete}}] [deck unfinished {op}]]
} -returnCodes error -match glob -result {the run did not finish, see *unfinished.log}

test run-error {a run that stops on an error fails beside one that passes} -body {
    set broken [deck broken {op {echo pulse_run_complete}}]
    pulse::write_text [lindex $broken 0] "broken\nx1 a 0 nosuchcell\nv1 a 0 1\n.control\nop\necho pulse_run_complete\n.endc\n.end\n"
    bench::run_side_by_side [list $broken [deck complete {op {echo pulse_run_complete}}]]
} -returnCodes error -match glob -result {ngspice failed on *broken.sp, see *broken.log}

test run-vector {a run that asks for a device current it lacks fails} -body {
    bench::run_side_by_side [list [deck vector {{tran 1n 10n} {let low = @m.xbridge.xmlow_p[id]} {echo pulse_run_complete}}]]
} -returnCodes error -match glob -result {ngspice reported "*", see *vector.log}

test run-missing {a missing deck fails} -body {
    bench::run_side_by_side [list [list [file join $scratch absent.sp] [file join $scratch absent.log] pulse_run_complete]]
} -returnCodes error -match glob -result {ngspice failed on *absent.sp, see *absent.log}

test run-both {two failed runs both name their logs, in the order given} -body {
    bench::run_side_by_side [list [deck second {op}] [deck first {op}]]
} -returnCodes error -match glob -result {the run did not finish, see *second.log; the run did not finish, see *first.log}

test run-malformed {a run without its marker fails before any simulation} -body {
    bench::run_side_by_side [list [lrange [deck complete {op {echo pulse_run_complete}}] 0 1]]
} -returnCodes error -match glob -result {run_side_by_side: run '*complete.sp *complete.log' is not a {deck log marker} list}

test run-complete {two runs that reach their end markers pass and each writes its own log} -body {
    file delete [file join $scratch off.log] [file join $scratch on.log]
    bench::run_side_by_side [list [deck off {op {echo pulse_run_complete}}] [deck on {{tran 1n 10n} {echo pulse_run_complete}}]]
    list [regexp -line {^pulse_run_complete} [pulse::read_text [file join $scratch off.log]]] \
        [regexp {Initial Transient Solution} [pulse::read_text [file join $scratch on.log]]] \
        [regexp {Initial Transient Solution} [pulse::read_text [file join $scratch off.log]]]
} -result {1 1 0}

# Tap codes from signed register codes
test codes-signed {a negative code sets the sign and a positive one clears it, each with its size} -body {
    pulse::tap_codes {-4 9}
} -result {tap1 {1 4} tap2 {0 9}}

test codes-swapped {the two codes keep their own taps in the other order} -body {
    pulse::tap_codes {9 -4}
} -result {tap1 {0 9} tap2 {1 4}}

test codes-range {a code beyond 15 fails} -body {
    pulse::tap_codes {16 0}
} -returnCodes error -result {tap_codes: tap1 code '16' is not -15 to 15}

test codes-count {one code alone fails} -body {
    pulse::tap_codes {3}
} -returnCodes error -result {tap_codes: '3' is not two codes}

test codes-garbled {a code that is not a number fails} -body {
    pulse::tap_codes {0 x}
} -returnCodes error -result {tap_codes: tap2 code 'x' is not -15 to 15}

# Tap effect
# The tap run adds a second raised-cosine pulse of 20 mV, 250 and 450 ps edges, one UI after the
# first, whose peak is 80 mV at 0.75 ns: the change is 25 % of the peak one UI after it and nothing
# at the peak, on a grid that the tap run does not share.
proc with_tap {sign tap} {
    lassign [raised 250e-12 450e-12 80e-3 $sign] times base
    lassign [raised 250e-12 450e-12 20e-3 [expr {$sign * $tap}]] -> late
    set shifted [measure::sample $times $late [lmap t $times {expr {max($t - 625e-12, 0.0)}}]]
    set tap_times [lmap t $times {expr {min($t + 1e-12, 3e-9)}}]
    set tap_values [measure::sample $times [lmap a $base b $shifted {expr {$a + $b}}] $tap_times]
    return [list $times $base $tap_times $tap_values]
}

test effect-late {a tap one UI late changes the pulse one UI after its peak, not at it} -body {
    lassign [with_tap 1 1] times base tap_times tap_values
    lmap value [pulse::tap_effect $times $base $tap_times $tap_values 1 80e-3 0.75e-9] {
        format %.1f [expr {round($value * 10) / 10.0}]
    }
} -result {0.0 25.0 0.0 0.0}

test effect-against {a tap against the edge reads negative} -body {
    lassign [with_tap 1 -1] times base tap_times tap_values
    format %.1f [lindex [pulse::tap_effect $times $base $tap_times $tap_values 1 80e-3 0.75e-9] 1]
} -result -25.0

test effect-falling {on a falling edge a tap with the edge reads positive} -body {
    lassign [with_tap -1 1] times base tap_times tap_values
    format %.1f [lindex [pulse::tap_effect $times $base $tap_times $tap_values -1 80e-3 0.75e-9] 1]
} -result 25.0

test effect-peak {a change at twice the peak reads half} -body {
    lassign [with_tap 1 1] times base tap_times tap_values
    format %.1f [lindex [pulse::tap_effect $times $base $tap_times $tap_values 1 160e-3 0.75e-9] 1]
} -result 12.5

test effect-sign {a sign that is not 1 or -1 fails} -body {
    lassign [with_tap 1 1] times base tap_times tap_values
    pulse::tap_effect $times $base $tap_times $tap_values 0 80e-3 0.75e-9
} -returnCodes error -result {tap_effect: sign '0' is not 1 or -1}

test effect-peak-zero {a peak that is not positive fails} -body {
    lassign [with_tap 1 1] times base tap_times tap_values
    pulse::tap_effect $times $base $tap_times $tap_values 1 0 0.75e-9
} -returnCodes error -result {tap_effect: peak '0' is not positive}

test effect-garbled {a garbled peak fails} -body {
    lassign [with_tap 1 1] times base tap_times tap_values
    pulse::tap_effect $times $base $tap_times $tap_values 1 x 0.75e-9
} -returnCodes error -result {tap_effect: 'x' is not a number}


# History delay
# The raised-cosine pulse of 250 ps rise crosses half its 80 mV peak at 0.625 ns.
test history-late {a pulse that crosses half its peak 25 ps after the expected time reads +25 ps} -body {
    lassign [raised 250e-12 450e-12 80e-3] times values
    format %.1f [expr {1e12 * [pulse::history_delay $times $values 1 40e-3 0.6e-9]}]
} -result 25.0

test history-early {the same crossing 25 ps before the expected time reads -25 ps} -body {
    lassign [raised 250e-12 450e-12 80e-3] times values
    format %.1f [expr {1e12 * [pulse::history_delay $times $values 1 40e-3 0.65e-9]}]
} -result -25.0

test history-falling {a negative pulse timed with its own sign reads the same} -body {
    lassign [raised 250e-12 450e-12 80e-3 -1] times values
    format %.1f [expr {1e12 * [pulse::history_delay $times $values -1 40e-3 0.6e-9]}]
} -result 25.0

test history-merged {a wave already above the level half a UI early reads merged} -body {
    lassign [raised 250e-12 450e-12 80e-3] times values
    pulse::history_delay $times $values 1 40e-3 1.0e-9
} -result merged

test history-dip {a wave above the level early that dips and rises again is timed at its rise} -body {
    lassign [raised 250e-12 450e-12 80e-3] times values
    set early [lmap t $times value $values {expr {$t < 0.45e-9 ? 60e-3 : $value}}]
    format %.1f [expr {1e12 * [pulse::history_delay $times $early 1 40e-3 0.6e-9]}]
} -result 25.0

test history-none {a wave that never reaches the level fails} -body {
    lassign [raised 250e-12 450e-12 30e-3] times values
    pulse::history_delay $times $values 1 40e-3 0.6e-9
} -returnCodes error -match glob -result {rising_crossing: the wave of sign +1 does not rise through*}

test history-sign {a sign that is not 1 or -1 fails} -body {
    lassign [raised 250e-12 450e-12 80e-3] times values
    pulse::history_delay $times $values 2 40e-3 0.6e-9
} -returnCodes error -result {history_delay: sign '2' is not 1 or -1}

test history-garbled {a garbled level fails} -body {
    lassign [raised 250e-12 450e-12 80e-3] times values
    pulse::history_delay $times $values 1 x 0.6e-9
} -returnCodes error -result {history_delay: 'x' is not a number}

file delete -force $scratch
# Tap states that need a run of their own
test states-same {taps on at the codes of taps off need one run} -body {
    pulse::states_to_run {tap1 {0 0} tap2 {0 0}} 1.8
} -result on

test states-tap1 {tap1 at code 15 needs both runs} -body {
    pulse::states_to_run {tap1 {0 15} tap2 {0 0}} 1.8
} -result {off on}

test states-tap2-sign {tap2's sign alone at size 0 still changes the deck, so both runs} -body {
    pulse::states_to_run {tap1 {0 0} tap2 {1 0}} 1.8
} -result {off on}

test states-garbled {a tap code out of range fails} -body {
    pulse::states_to_run {tap1 {0 16} tap2 {0 0}} 1.8
} -returnCodes error -match glob -result {tap_lines: tap1 size '16'*}

cleanupTests
