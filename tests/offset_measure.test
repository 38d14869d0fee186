# Offset bench measurement tests
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts offset.tcl]
set folder [file join $root build test offset]
file mkdir $folder

# Run the bench's control section on a behavioural comparator whose trip point is
# offset + lsb*code + curve*code^2 (volts); mode stuck keeps both outputs high,
# mode latch keeps q low whatever the comparator decides; bump (volts) lifts the trip point of every code above -7
proc search_fixture {name offset lsb curve {mode normal} {bump 0}} {
    global root folder
    puts "offset_measure: $name"
    set outputs {
bramp ramp 0 v = min(1, max(0, (time - 0.4n)/50p))
bout_p out_p 0 v = 1.8*(1 - v(decide)*v(ramp))
bout_n out_n 0 v = 1.8*(1 - (1 - v(decide))*v(ramp))
bq q 0 v = 1.8*v(decide)*v(ramp)
}
    if {$mode eq "stuck"} {
        set outputs "\nvout_p out_p 0 1.8\nvout_n out_n 0 1.8\nvq q 0 0\n"
    } elseif {$mode eq "latch"} {
        set outputs [string map {"bq q 0 v = 1.8*v(decide)*v(ramp)" "vq q 0 0"} $outputs]
    }
    set circuit "Behavioural comparator for the offset search
vsupply vdd 0 1.8
vinput_p in_p 0 1.0
vinput_n in_n 0 1.0
vtrim7 trim7 0 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
bcode code 0 v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4) + 32*v(trim5) + 64*v(trim6) - 128*v(trim7))/1.8
btrip trip 0 v = $offset + $lsb*v(code) + $curve*v(code)*v(code) + $bump*(v(code) > -6.5)
bdecide decide 0 v = (v(in_p) - v(in_n) > v(trip)) ? 1 : 0
$outputs
"
    set template [read_text [file join $root benches offset.sp]]
    set control [fill_template [control_section $template] [dict create SUPPLY 1.8]]
    set deck [file join $folder $name.sp]
    write_text $deck "$circuit\n$control"
    return [run_ngspice $deck [file join $folder $name.log]]
}

proc figures_of {name offset lsb curve {mode normal} {bump 0}} {
    return [offset_figures [parse_search [search_fixture $name $offset $lsb $curve $mode $bump]]]
}

# Compare a figure with its known value
proc near {figures name value tolerance} {
    set measured [dict get $figures $name]
    if {abs($measured - $value) > $tolerance} {
        return "$name $measured, expected $value"
    }
    return ok
}

proc all_near {figures expected} {
    set result {}
    foreach {name value tolerance} $expected {
        lappend result [near $figures $name $value $tolerance]
    }
    return $result
}

# Known answers through the whole search
test search-positive-offset {7.3 mV offset, 1.2 mV a code, the neighbour above trips nearer zero} -body {
    set figures [figures_of positive 7.3e-3 1.2e-3 0]
    concat [all_near $figures {raw_mv 7.3 0.05 residual_mv 0.1 0.05 lsb_mv 1.2 0.001 range_mv 152.4 0.05}] \
        [dict get $figures trim_code]
} -result {ok ok ok ok -6}

test search-negative-offset {-20 mV offset, 1.4 mV a code, the searched code kept} -body {
    set figures [figures_of negative -20e-3 1.4e-3 0]
    concat [all_near $figures {raw_mv 20 0.05 residual_mv 0.4 0.05 lsb_mv 1.4 0.001 range_mv 177.8 0.05}] \
        [dict get $figures trim_code]
} -result {ok ok ok ok 14}

test search-low-end-smaller {upward curvature leaves the low end the smaller} -body {
    set figures [figures_of low_end 2e-3 1e-3 2e-6]
    concat [all_near $figures {raw_mv 2 0.05 residual_mv 0.008 0.05 lsb_mv 0.9980 0.001 range_mv 95.232 0.05}] \
        [dict get $figures trim_code]
} -result {ok ok ok ok -2}

test search-high-end-smaller {downward curvature leaves the high end the smaller} -body {
    set figures [figures_of high_end 2e-3 1e-3 -2e-6]
    concat [all_near $figures {raw_mv 2 0.05 residual_mv 0.008 0.05 lsb_mv 1.0020 0.001 range_mv 94.742 0.05}] \
        [dict get $figures trim_code]
} -result {ok ok ok ok -2}

# The neighbour that the last step compares
test search-step-neighbour-nearer {a trim step of 0.8 mV above code -7 still leaves the neighbour nearer zero} -body {
    set figures [figures_of step_small 7.3e-3 1.2e-3 0 normal 0.8e-3]
    list [dict get $figures trim_code] [lindex [all_near $figures {residual_mv 0.9 0.05}] 0]
} -result {-6 ok}

test search-step-searched-nearer {a trim step of 1.2 mV above code -7 leaves the searched code nearer zero} -body {
    set figures [figures_of step_large 7.3e-3 1.2e-3 0 normal 1.2e-3]
    list [dict get $figures trim_code] [lindex [all_near $figures {residual_mv 1.1 0.05}] 0]
} -result {-7 ok}

test search-top-end {a trip below zero at code 127 keeps that code, with no neighbour above} -body {
    set figures [figures_of top_end -0.175 1.2e-3 0]
    list [dict get $figures trim_code] [lindex [all_near $figures {residual_mv 22.6 0.05}] 0]
} -result {127 ok}

# Faults that must stop the bench
test search-reversed-sense {a trim that lowers the trip point fails} -body {
    figures_of reversed 7.3e-3 -1.2e-3 0
} -returnCodes error -match glob -result {*does not rise*}

test search-stuck-outputs {outputs that never fall fail} -body {
    figures_of stuck 0 1.2e-3 0 stuck
} -returnCodes error -match glob -result {*code 3*}

test search-latch-disagrees {a latch that holds the other decision fails} -body {
    figures_of latch 0 1.2e-3 0 latch
} -returnCodes error -match glob -result {*code 4*}

test search-above-window {an offset above the search window fails} -body {
    figures_of above 0.5 1.2e-3 0
} -returnCodes error -match glob -result {*code 6*}

test search-below-window {an offset below the search window fails} -body {
    figures_of below -0.5 1.2e-3 0
} -returnCodes error -match glob -result {*code 5*}

# Reading the search lines
set good {search failure 0
search decisions 72
search unresolved 0
search code -7
search searched_code -7
search searched_trip_mv -1.1
search raw_trip_mv 7.3
search residual_trip_mv -1.1
search low_trip_mv -146.3
search high_trip_mv 159.7}

test parse-good {every line read} -body {
    dict get [parse_search "noise\n$good\nsearch step 1 phase 0 code 0 input_mv 0 decision 1"] code
} -result -7

test parse-missing {a missing line fails} -body {
    parse_search [string map {"search code -7\n" ""} $good]
} -returnCodes error -result {search line code is missing}

test parse-garbled {a garbled number fails} -body {
    parse_search [string map {"raw_trip_mv 7.3" "raw_trip_mv 7.3.1"} $good]
} -returnCodes error -match glob -result {*not a number*}

test parse-not-a-number {nan fails} -body {
    parse_search [string map {"high_trip_mv 159.7" "high_trip_mv nan"} $good]
} -returnCodes error -match glob -result {*not a number*}

test parse-twice {a repeated line fails} -body {
    parse_search "$good\nsearch code 3"
} -returnCodes error -result {search line code appears twice}

test parse-empty {an empty log fails} -body {
    parse_search ""
} -returnCodes error -match glob -result {*missing}

# Figures from trip points, the smaller end picked in both orders
test figures-sign {offsets are reported as magnitudes} -body {
    set figures [offset_figures [parse_search $good]]
    list [dict get $figures raw_mv] [dict get $figures residual_mv] [format %.4f [dict get $figures lsb_mv]]
} -result {7.3 1.1 1.2000}

test figures-high-end {high end smaller} -body {
    dict get [offset_figures [dict create failure 0 code 0 raw_trip_mv 10 residual_trip_mv 0.5 low_trip_mv -200 high_trip_mv 100]] range_mv
} -result 90

test figures-low-end {low end smaller} -body {
    dict get [offset_figures [dict create failure 0 code 0 raw_trip_mv 10 residual_trip_mv 0.5 low_trip_mv -80 high_trip_mv 220]] range_mv
} -result 90

test figures-failure {a failed search gives no figures} -body {
    offset_figures [dict create failure 6 code 0 raw_trip_mv 0 residual_trip_mv 0 low_trip_mv 0 high_trip_mv 0]
} -returnCodes error -match glob -result {*highest input still decides low*}

test figures-code-range {a code outside the trim range fails} -body {
    offset_figures [dict create failure 0 code 200 raw_trip_mv 0 residual_trip_mv 0 low_trip_mv -1 high_trip_mv 1]
} -returnCodes error -match glob -result {*outside*}

# Inputs the script cannot use
test template-open {a placeholder with no value fails} -body {
    fill_template "x @HEADER@ @NETLIST@" [dict create HEADER h]
} -returnCodes error -result {placeholder @NETLIST@ has no value}

test template-control {a deck without a control section fails} -body {
    control_section "title\nr1 a 0 1\n.end\n"
} -returnCodes error -result {no .control section}

test ngspice-missing-include {a deck that cannot load fails} -body {
    set deck [file join $folder missing.sp]
    write_text $deck "Missing include\n.include [file join $folder nothing.spice]\nr1 a 0 1\n.op\n.end\n"
    run_ngspice $deck [file join $folder missing.log]
} -returnCodes error -match glob -result {ngspice*}

test environment-missing {an unset corner variable fails} -body {
    unset -nocomplain ::env(SIGNOFF_UNSET_FOR_TEST)
    environment_value SIGNOFF_UNSET_FOR_TEST
} -returnCodes error -result {SIGNOFF_UNSET_FOR_TEST is not set}

test read-missing {a missing file fails} -body {
    read_text [file join $folder nothing.sp]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
