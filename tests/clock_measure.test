# Tests of the clock-lane measurements

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts clock.tcl]

set pi [expr {acos(-1)}]
set period 1.25e-9

# Sample an expression of t every 5 ps over a span
proc sampled {expression from to} {
    global pi period
    set times {}
    set values {}
    set count [expr {int(round(($to - $from) / 5e-12))}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {$from + $n * 5e-12}]
        lappend times $t
        lappend values [expr $expression]
    }
    return [list $times $values]
}

# An 800 MHz sine, rising through zero at 0.3 ns
proc sine {t} {
    global pi period
    return [expr {0.08 * sin(2 * $pi * ($t - 0.3e-9) / $period)}]
}

# A 2.6 GHz ring that starts at a time and dies in 0.6 ns
proc ring {t start} {
    global pi
    if {$t < $start} {
        return 0.0
    }
    return [expr {0.15 * exp(-($t - $start) / 0.6e-9) * sin(2 * $pi * 2.6e9 * ($t - $start))}]
}

# Count crossings per period over sixteen periods from 2 ns
proc counts {times values} {
    global period
    set found [clock::crossings $times $values 0.0]
    return [clock::period_counts $found [clock::window_start $found 2e-9 $period 16] $period 16]
}

# Write a wave file as wrdata does
proc wave_text {rows} {
    set lines [list " time              difference        common            restored          transmit         "]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.10e $value}] {  }] "
    }
    return [join $lines \n]
}

# Crossings of the differential input
test sine-count {a clean 800 MHz sine crosses twice in every period} -body {
    lassign [sampled {[sine $t]} 0 24e-9] times values
    set counts [counts $times $values]
    list [llength $counts] [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts]
} -result {16 2 2}

test sine-times {the crossings of a sine lie every half period from 0.3 ns, rising first} -body {
    lassign [sampled {[sine $t]} 0 3e-9] times values
    lmap {time direction} [lrange [clock::crossings $times $values 0.0] 0 5] {
        list [format %.1f [expr {$time * 1e12}]] $direction
    }
} -result {{300.0 1} {925.0 -1} {1550.0 1}}

test half-rate {a 400 MHz sine crosses once a period} -body {
    lassign [sampled {0.08 * sin(2 * $pi * ($t - 0.3e-9) / (2 * $period))} 0 48e-9] times values
    set counts [counts $times $values]
    list [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts]
} -result {1 1}

test ring-early {a ring at the start of the window adds crossings there} -body {
    lassign [sampled {[sine $t] + [ring $t 3.6e-9]} 0 24e-9] times values
    set counts [counts $times $values]
    list [expr {[lindex $counts 0] + [lindex $counts 1] > 4}] [tcl::mathfunc::min {*}$counts] \
        [expr {[tcl::mathfunc::max {*}$counts] > 2}]
} -result {1 2 1}

test ring-late {a ring at the end of the window adds crossings there} -body {
    lassign [sampled {[sine $t] + [ring $t 20.6e-9]} 0 24e-9] times values
    set counts [counts $times $values]
    list [expr {[lindex $counts end] + [lindex $counts end-1] > 4}] [tcl::mathfunc::min {*}$counts] \
        [expr {[tcl::mathfunc::max {*}$counts] > 2}]
} -result {1 2 1}

test ring-small {a ring that stays inside the sine adds no crossing} -body {
    lassign [sampled {[sine $t] + 0.1 * [ring $t 5.2e-9]} 0 24e-9] times values
    set counts [counts $times $values]
    list [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts]
} -result {2 2}

test boundary {the period boundaries of a sine lie a quarter period from every crossing} -body {
    lassign [sampled {[sine $t]} 0 24e-9] times values
    set found [clock::crossings $times $values 0.0]
    set start [clock::window_start $found 2e-9 $period 16]
    set distances {}
    foreach {time direction} $found {
        if {$time > $start} {
            set phase [expr {fmod($time - $start, $period)}]
            lappend distances [format %.1f [expr {min($phase, $period - $phase) * 1e12}]]
        }
    }
    list [expr {$start >= 2e-9 && $start < 2e-9 + $period}] [lsort -unique $distances]
} -result {1 312.5}

test boundary-ring {the boundaries avoid a cluster of crossings} -body {
    set found {2.1e-9 1 2.15e-9 -1 2.2e-9 1 2.9e-9 -1 3.35e-9 1}
    format %.1f [expr {[clock::window_start $found 2e-9 $period 1] * 1e12}]
} -result 2550.0

test no-crossing {a flat input has no window} -body {
    lassign [sampled {0.01} 0 6e-9] times values
    clock::window_start [clock::crossings $times $values 0.0] 2e-9 $period 2
} -returnCodes error -result {no crossing after 2e-9}

test crossings-lengths {times and values of unequal length fail} -body {
    clock::crossings {0 1 2} {0 1} 0.0
} -returnCodes error -match glob -result {crossings: 3 times against 2 values}

# Duty cycle of the restored clock
# A sine about vdd/2 shifted up by a tenth of its amplitude is high for asin(0.1) / pi of a
# period longer than half, 39.86 ps at 800 MHz.
proc duty_worst {shift} {
    global period
    lassign [sampled "0.9 + $shift + 0.9 * sin(2 * \$pi * \$t / $period)" 0 24e-9] times values
    set edges [clock::crossings $times $values 0.9]
    return [format %.2f [expr {[clock::worst [clock::duty_errors $edges 2e-9 22e-9 $period]] * 1e12}]]
}

test duty-high {an output shifted up is high too long} -body {
    duty_worst 0.09
} -result 39.86

test duty-low {an output shifted down is high too short} -body {
    duty_worst -0.09
} -result -39.86

test duty-even {a centred sine has no duty error} -body {
    duty_worst 0.0
} -result 0.00

test duty-count {sixteen cycles between 2 and 22 ns give fifteen whole cycles} -body {
    lassign [sampled {0.9 + 0.9 * sin(2 * $pi * $t / $period)} 0 24e-9] times values
    llength [clock::duty_errors [clock::crossings $times $values 0.9] 2e-9 22e-9 $period]
} -result 15

test duty-glitch {an output that toggles twice in a cycle fails} -body {
    set found {1e-9 1 1.3e-9 -1 1.4e-9 1 1.6e-9 -1 2.25e-9 1}
    clock::duty_errors $found 0 3e-9 $period
} -returnCodes error -result {the output cycle from 1.0000 ns lasts 400.0 ps, not about 1250.0 ps}

test duty-two-falls {two falling edges between rising edges fail} -body {
    set found {1e-9 1 1.3e-9 -1 1.5e-9 -1 2.25e-9 1}
    clock::duty_errors $found 0 3e-9 $period
} -returnCodes error -result {the output falls 2 times between rising edges at 1.0000 and 2.2500 ns}

test duty-slow {an output at half the clock rate fails} -body {
    set found {1e-9 1 2.25e-9 -1 3.5e-9 1}
    clock::duty_errors $found 0 4e-9 $period
} -returnCodes error -result {the output cycle from 1.0000 ns lasts 2500.0 ps, not about 1250.0 ps}

test duty-stuck {an output that never rises twice fails} -body {
    clock::duty_errors {1e-9 1 1.6e-9 -1} 0 4e-9 $period
} -returnCodes error -match glob -result {the output has fewer than two rising edges*}

# Output transitions
# Draw a clock that is high while the sine is positive, with an optional low glitch
proc square {t {glitch 0} {width 0}} {
    if {$t >= $glitch && $t < $glitch + $width} {
        return 0.0
    }
    return [expr {[sine $t] > 0 ? 1.8 : 0.0}]
}

proc transitions {times values} {
    global period
    set edges [clock::crossings $times $values 0.9]
    return [clock::period_counts $edges [clock::window_start $edges 2e-9 $period 16] $period 16]
}

test transitions-clean {a clean restored clock toggles twice in every period} -body {
    lassign [sampled {[square $t]} 0 24e-9] times values
    set counts [transitions $times $values]
    list [llength $counts] [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts]
} -result {16 2 2}

test transitions-glitch {a glitch pair in one period counts 4 there and 2 elsewhere} -body {
    lassign [sampled {[square $t 8.0e-9 50e-12]} 0 24e-9] times values
    set counts [transitions $times $values]
    list [tcl::mathfunc::max {*}$counts] [llength [lsearch -all $counts 4]] [llength [lsearch -all $counts 2]]
} -result {4 1 15}

test transitions-stuck {an output that never toggles has no window} -body {
    lassign [sampled {1.8} 0 24e-9] times values
    transitions $times $values
} -returnCodes error -result {no crossing after 2e-9}

# Dips between main lobes
# A wave is drawn through given extrema each period, with a half cosine from each to the next,
# so it turns exactly at them. Every extremum lies on a 5 ps sample. The main lobes of 150 mV
# are each followed by a dip and a smaller hump, as the clock lane's wave is.
proc lobes {t extrema} {
    global pi period
    set phase [expr {fmod($t - 0.3e-9 + 100 * $period, $period)}]
    set count [llength $extrema]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $extrema $index] from low
        lassign [lindex $extrema [expr {($index + 1) % $count}]] to high
        set from [expr {$from * 1e-12}]
        set to [expr {$index + 1 == $count ? $period : $to * 1e-12}]
        if {$phase >= $from && $phase < $to} {
            set part [expr {($phase - $from) / ($to - $from)}]
            return [expr {$low + ($high - $low) * (1 - cos($pi * $part)) / 2}]
        }
    }
}

proc double_hump {positive negative {hump 0.090}} {
    return [list {0 0.150} [list 210 $positive] [list 420 $hump] {625 -0.150} [list 835 $negative] [list 1045 [expr {-$hump}]]]
}

proc dip_list {extrema} {
    global period
    lassign [sampled "\[lobes \$t {$extrema}\]" 0 24e-9] times values
    set halves [clock::half_periods $times $values 2e-9 $period 16]
    return [lmap value [clock::dips $times $values $halves] {format %.1f [expr {$value * 1e3}]}]
}

test hump-crossings {a double hump whose dips pass zero crosses zero six times a period} -body {
    lassign [sampled "\[lobes \$t {[double_hump -0.040 0.040]}\]" 0 24e-9] times values
    set counts [counts $times $values]
    list [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts]
} -result {6 6}

test hump-dip {every dip passes zero by 40 mV, one between each pair of main lobes} -body {
    set dips [dip_list [double_hump -0.040 0.040]]
    list [llength $dips] [lsort -unique $dips]
} -result {31 40.0}

test hump-shallow {dips that stay short of zero give 0} -body {
    lsort -unique [dip_list [double_hump 0.010 -0.010]]
} -result 0.0

test hump-single {a clean sine has no dip} -body {
    lsort -unique [dip_list {{0 0.150} {625 -0.150}}]
} -result 0.0

test hump-positive-deeper {the deeper dip, after the positive lobes, is the largest} -body {
    set dips [dip_list [double_hump -0.050 0.040]]
    list [lsort -unique $dips] [tcl::mathfunc::max {*}$dips]
} -result {{40.0 50.0} 50.0}

test hump-negative-deeper {the deeper dip, after the negative lobes, is the largest} -body {
    set dips [dip_list [double_hump -0.040 0.050]]
    list [lsort -unique $dips] [tcl::mathfunc::max {*}$dips]
} -result {{40.0 50.0} 50.0}

test hump-deep {a dip past half the peak is measured in full} -body {
    lsort -unique [dip_list [double_hump -0.120 0.120 0.130]]
} -result 120.0

test hump-lone {a dip that does not come back before the next main lobe is no dip} -body {
    lsort -unique [dip_list {{0 0.150} {210 -0.040} {420 -0.020} {625 -0.150} {835 0.040} {1045 0.020}}]
} -result 0.0

test hump-signs {32 half periods start at the fundamental's crossings and alternate in sign} -body {
    lassign [sampled "\[lobes \$t {{0 0.150} {625 -0.150}}\]" 0 24e-9] times values
    set halves [clock::half_periods $times $values 2e-9 $period 16]
    list [llength $halves] [format %.1f [expr {[lindex $halves 0 0] * 1e12}]] [lindex $halves 0 2] [lindex $halves 1 2] \
        [lsort -unique [lmap half $halves {lindex $half 2}]]
} -result {32 2487.5 1 -1 {-1 1}}

test hump-flat {a flat input has no half periods} -body {
    lassign [sampled {0.0} 0 6e-9] times values
    clock::half_periods $times $values 2e-9 $period 2
} -returnCodes error -result {the input has no fundamental from 2.000 to 4.500 ns}

test hump-no-lobe {a half period with no excursion on its side fails} -body {
    clock::dips {0 1e-9 2e-9} {-0.1 -0.1 -0.1} {{0 1e-9 1} {1e-9 2e-9 -1}}
} -returnCodes error -result {the half period from 0.000 ns has no main lobe}

# Trip points on a ramp up and down
test value-at {a wave is interpolated between samples} -body {
    format %.4f [clock::value_at {0 1e-9 2e-9} {0.0 0.1 0.3} 1.5e-9]
} -result 0.2000

test value-outside {a time outside the wave fails} -body {
    clock::value_at {0 1e-9} {0.0 0.1} 2e-9
} -returnCodes error -result {value_at: 2e-9 lies outside the wave}

proc trip_case {name} {
    global here
    set waves [clock::read_waves [clock::read_text [file join $here cases $name]] $clock::trip_columns]
    return [clock::trip_points [dict get $waves time] [dict get $waves difference] [dict get $waves restored] 0.9]
}

test trip-known {the ramp case trips at +25 mV rising and -30 mV falling} -body {
    lmap value [trip_case clock_trip.txt] {format %.1f [expr {$value * 1e3}]}
} -result {25.0 -30.0}

test trip-hysteresis {the trip point nearer zero is taken, in both orders} -body {
    list [format %.1f [expr {[clock::hysteresis 0.025 -0.030] * 1e3}]] \
        [format %.1f [expr {[clock::hysteresis 0.030 -0.025] * 1e3}]]
} -result {25.0 25.0}

test trip-offset {a trip point on the wrong side of zero gives a negative hysteresis} -body {
    format %.1f [expr {[clock::hysteresis 0.040 0.010] * 1e3}]
} -result -10.0

test trip-interpolated {an edge between samples reads the input between them} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9}
    set difference {-0.1 0.0 0.1 0.0 -0.1}
    set restored {0.0 0.0 1.8 1.8 0.0}
    lmap value [clock::trip_points $times $difference $restored 0.9] {format %.1f [expr {$value * 1e3}]}
} -result {50.0 -50.0}

test trip-chatter {an output that rises twice on the ramp fails} -body {
    clock::trip_points {0 1 2 3 4 5} {-0.1 0 0.1 0.1 0 -0.1} {0 1.8 0 1.8 0 0} 0.9
} -returnCodes error -result {the output crosses 0.9 V with directions '1 -1 1 -1' on the ramp, not one rise and one fall}

test trip-inverted {an output that falls first fails} -body {
    clock::trip_points {0 1 2 3} {-0.1 0.1 0.1 -0.1} {1.8 0 0 1.8} 0.9
} -returnCodes error -result {the output crosses 0.9 V with directions '-1 1' on the ramp, not one rise and one fall}

test trip-stuck {an output that never moves fails} -body {
    clock::trip_points {0 1 2} {-0.1 0.1 -0.1} {0 0 0} 0.9
} -returnCodes error -result {the output crosses 0.9 V with directions '' on the ramp, not one rise and one fall}

test trip-garbled {a garbled ramp case fails} -body {
    trip_case clock_trip_garbled.txt
} -returnCodes error -result {wave line 3, restored: '1.8e+0x' is not a number}

test trip-missing {a missing ramp case fails} -body {
    trip_case clock_trip_absent.txt
} -returnCodes error -match glob -result {cannot read *clock_trip_absent.txt}

test trip-deck {the ramp runs from -300 to +300 mV about the common mode} -body {
    set deck [clock::trip_deck h.spice n.spice 1.0 waves.txt]
    regexp -line {^vramp_p ramp_p 0 pwl\((.*)\)$} $deck -> positive
    regexp -line {^vramp_n ramp_n 0 pwl\((.*)\)$} $deck -> negative
    set levels {}
    foreach {time p} $positive {t n} $negative {
        lappend levels [format %.0f [expr {($p - $n) * 1e3}]] [format %.0f [expr {($p + $n) * 500}]]
    }
    set levels
} -result {-300 1000 -300 1000 300 1000 300 1000 -300 1000 -300 1000}

test trip-rate {the ramp moves 0.5 mV a ns} -body {
    set deck [clock::trip_deck h.spice n.spice 1.0 waves.txt]
    regexp -line {^vramp_p ramp_p 0 pwl\((.*)\)$} $deck -> positive
    lassign [lrange $positive 2 5] start low top high
    format %.3f [expr {($high - $low) * 2 / ($top - $start) * 1e-6}]
} -result 0.500

# Picking the worst value
test worst-negative-last {the negative value wins when it is larger and last} -body {
    clock::worst {5e-12 -7e-12}
} -result -7e-12

test worst-negative-first {the negative value wins when it is larger and first} -body {
    clock::worst {-7e-12 5e-12}
} -result -7e-12

test worst-positive {the positive value wins when it is larger, in both orders} -body {
    list [clock::worst {7e-12 -5e-12}] [clock::worst {-5e-12 7e-12}]
} -result {7e-12 7e-12}

test worst-garbled {a value that is not a number fails} -body {
    clock::worst {1e-12 nan}
} -returnCodes error -result {worst: 'nan' is not a number}

test worst-empty {no values fail} -body {
    clock::worst {}
} -returnCodes error -result {worst: no values}

# Quiet start
test excursion-flat {a flat start has no excursion} -body {
    clock::excursion {0 0.5e-9 1e-9 2e-9} {0.002 0.002 0.002 0.05} 0.9e-9
} -result 0.0

test excursion-step {a step before the time counts, one after it does not} -body {
    format %.4f [clock::excursion {0 0.5e-9 0.8e-9 1e-9} {0.002 0.002 0.0045 0.05} 0.9e-9]
} -result 0.0025

# Reading the waves
test read-known {a wave file reads back by column} -body {
    set waves [clock::read_waves [wave_text {{0 0 1.0 1.8 0} {1e-12 0.001 1.01 1.8 2e-3}}] $clock::columns]
    list [dict get $waves time] [dict get $waves difference] [dict get $waves common] [dict get $waves transmit]
} -result {{0.0000000000e+00 1.0000000000e-12} {0.0000000000e+00 1.0000000000e-03} {1.0000000000e+00 1.0100000000e+00} {0.0000000000e+00 2.0000000000e-03}}

test read-empty {an empty wave file fails} -body {
    clock::read_waves "" $clock::columns
} -returnCodes error -result {the wave file is empty}

test read-columns {a wave file with other columns fails} -body {
    clock::read_waves "time difference restored\n0 0 1.8" $clock::columns
} -returnCodes error -result {the wave file has columns 'time difference restored', not 'time difference common restored transmit'}

test read-short {a line cut short fails} -body {
    clock::read_waves "[wave_text {{0 0 1.0 1.8 0}}]\n 1e-12 0.001 1.0 1.8" $clock::columns
} -returnCodes error -result {wave line 2 has 4 fields, not 5}

test read-garbled {a field that is not a number fails} -body {
    clock::read_waves "[wave_text {{0 0 1.0 1.8 0}}]\n 1e-12 -nan 1.0 1.8 0" $clock::columns
} -returnCodes error -result {wave line 2, difference: '-nan' is not a number}

test read-backwards {time that goes back fails} -body {
    clock::read_waves [wave_text {{0 0 1.0 1.8 0} {2e-12 0 1.0 1.8 0} {1e-12 0 1.0 1.8 0}}] $clock::columns
} -returnCodes error -match glob -result {time goes back from *}

test read-one {a single sample fails} -body {
    clock::read_waves [wave_text {{0 0 1.0 1.8 0}}] $clock::columns
} -returnCodes error -result {the wave file holds fewer than two samples}

test read-missing {a missing wave file fails} -body {
    clock::read_text /nonexistent/clock.waves.txt
} -returnCodes error -result {cannot read /nonexistent/clock.waves.txt}

# Deck and data levels
test data-levels {the inputs that leave in even UIs are high} -body {
    set levels {}
    foreach line [split [clock::data_lines 1.8] \n] {
        if {[regexp {^v_toggle(\d) \S+ 0 dc (\S+)$} $line -> input level]} {
            lappend levels $input $level
        }
    }
    set levels
} -result {0 1.8 1 1.8 2 1.8 3 1.8 4 0 5 0 6 0 7 0}

test data-order {a serial order that is not a permutation fails} -body {
    set clock::serial_order {0 4 2 6 1 5 3 3}
    clock::data_lines 1.8
} -cleanup {
    set clock::serial_order {0 4 2 6 1 5 3 7}
} -returnCodes error -result {serial order '0 4 2 6 1 5 3 3' is not an order of the inputs 0 to 7}

test template-open {a placeholder left open fails} -body {
    clock::fill_template "@HEADER@ @DATA@" {HEADER h.spice}
} -returnCodes error -result {placeholder @DATA@ has no value}

test environment-missing {a missing corner setting fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    clock::environment_value SIGNOFF_DIR
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

# Running ngspice
set scratch [file join $here .. build test clock]
file delete -force $scratch
file mkdir $scratch

test cells-present {a netlist holding every cell passes and gives its text} -body {
    set path [file join $scratch cells.spice]
    bench::write_text $path ".subckt rx_hyst in_p in_n out\n.ends\n.SUBCKT rx_delay in out\n.ends\n"
    string length [bench::require_cells $path {rx_hyst rx_delay}]
} -result 66

test cells-prefix {a cell whose name only starts another cell's name fails} -body {
    set path [file join $scratch cells.spice]
    bench::write_text $path ".subckt rx_delay_old in out\n.ends\n"
    bench::require_cells $path {rx_delay}
} -returnCodes error -match glob -result {no subcircuit rx_delay in *cells.spice}

test cells-missing-file {a missing netlist fails} -body {
    bench::require_cells [file join $scratch no_such.spice] {rx_hyst}
} -returnCodes error -match glob -result {cannot read *no_such.spice}

test run-unfinished {a run that does not reach its end marker fails} -body {
    set deck [file join $scratch unfinished.sp]
    clock::write_text $deck "unfinished\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    clock::run_ngspice $deck [file join $scratch unfinished.log]
} -returnCodes error -match glob -result {the run did not finish, see *}

test run-error {a run that stops on an error fails} -body {
    set deck [file join $scratch broken.sp]
    clock::write_text $deck "broken\nx1 a 0 nosuchcell\nv1 a 0 1\n.control\nop\necho clock_run_complete\n.endc\n.end\n"
    clock::run_ngspice $deck [file join $scratch broken.log]
} -returnCodes error -match glob -result {ngspice failed on *broken.sp, see *broken.log}

test run-measure {a run that finishes after a failed measure fails} -body {
    set deck [file join $scratch measure.sp]
    clock::write_text $deck "measure\nr1 a 0 1k\nv1 a 0 1\n.control\ntran 1n 10n\nmeas tran never when v(a)=5\necho clock_run_complete\n.endc\n.end\n"
    clock::run_ngspice $deck [file join $scratch measure.log]
} -returnCodes error -match glob -result {ngspice reported "*", see *measure.log}

test run-missing {a missing deck fails} -body {
    clock::run_ngspice [file join $scratch absent.sp] [file join $scratch absent.log]
} -returnCodes error -match glob -result {ngspice failed on *absent.sp, see *absent.log}

test run-complete {a run that reaches its end marker passes} -body {
    set deck [file join $scratch complete.sp]
    clock::write_text $deck "complete\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho clock_run_complete\n.endc\n.end\n"
    regexp -line {^clock_run_complete} [clock::run_ngspice $deck [file join $scratch complete.log]]
} -result 1

file delete -force $scratch
cleanupTests
