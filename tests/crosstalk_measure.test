# Tests of the crosstalk measurements

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crosstalk.tcl]
set cases [file join $here cases]

# Compare within a tolerance
proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Sample a function on a 2 ps grid
proc grid {start stop body} {
    set times {}
    set values {}
    for {set step 0} {$start + $step * 2e-12 <= $stop + 1e-15} {incr step} {
        set t [expr {$start + $step * 2e-12}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

# Build a victim pulse
# A positive lobe is followed 300 ps later by a negative one, both on a baseline.
proc pulse {baseline first second centre} {
    grid 0 12e-9 [format {
        expr {%s + %s * exp(-0.5 * (($t - %s) / 60e-12) ** 2)
            + %s * exp(-0.5 * (($t - %s - 300e-12) / 60e-12) ** 2)}
    } $baseline $first $centre $second $centre]
}

# Build a toggling aggressor current
proc toggling {start period amplitude} {
    grid 0 12e-9 [format {
        if {$t < %1$s} {
            return 0.0
        }
        set n [expr {int(floor(($t - %1$s) / %2$s))}]
        set sign [expr {$n %% 2 ? -1 : 1}]
        expr {$sign * %3$s * exp(-0.5 * (($t - %1$s - $n * %2$s - 150e-12) / 80e-12) ** 2)}
    } $start $period $amplitude]
}

# Check the coupling
set row {* Victim channel with a neighbour channel on each side
.subckt channel_row v_tx_p v_tx_n v_rx_p v_rx_n a_tx_p a_tx_n a_rx_p a_rx_n b_tx_p b_tx_n b_rx_p b_rx_n
+ k_die_die=-0.014 k_pkg_die=-0.012 k_die_pkg=-0.011 k_pkg_pkg=-0.013
c_v_pad_tx_p v_tx_p 0 150f
.ends
}

test coupling-read {the four k values are read from the channel row} -body {
    crosstalk::channel_coupling $row
} -result {die_die -0.014 pkg_die -0.012 die_pkg -0.011 pkg_pkg -0.013}

test coupling-channel-file {the channel model gives all four k values} -body {
    set handle [open [file join $here .. channel channel.spice]]
    set coupling [crosstalk::channel_coupling [read $handle]]
    close $handle
    dict keys $coupling
} -result {die_die pkg_die die_pkg pkg_pkg}

test coupling-missing {a channel row without one k fails} -body {
    crosstalk::channel_coupling [string map {k_die_pkg=-0.011 {}} $row]
} -returnCodes error -result {channel_coupling: channel_row gives no k_die_pkg}

test coupling-garbled {a garbled k fails} -body {
    crosstalk::channel_coupling [string map {-0.013 -0.0x3} $row]
} -returnCodes error -match glob -result {*is not a number*}

test coupling-no-row {text without the channel row fails} -body {
    crosstalk::channel_coupling ".subckt channel_link tx_p tx_n rx_p rx_n\n.ends\n"
} -returnCodes error -result {channel_coupling: no channel_row subcircuit}

test coupling-one-path {one path keeps its k on neighbour a at both ends, the others are zero} -body {
    set lines [crosstalk::coupling_lines [crosstalk::channel_coupling $row] die_pkg]
    list [llength $lines] [lsearch -all -inline -not $lines {* = 0}]
} -result {8 {{alter @k.xrow.k_a_tx_die_pkg[k] = -0.011} {alter @k.xrow.k_a_rx_die_pkg[k] = -0.011}}}

test coupling-all {all four paths keep their k, and neighbour b is never altered} -body {
    set lines [crosstalk::coupling_lines [crosstalk::channel_coupling $row] all]
    list [llength [lsearch -all $lines {* = 0}]] [llength [lsearch -all $lines {*k_b_*}]] \
        [lindex $lines 0] [lindex $lines 7]
} -result {0 0 {alter @k.xrow.k_a_tx_die_die[k] = -0.014} {alter @k.xrow.k_a_rx_pkg_pkg[k] = -0.013}}

test coupling-unknown {an unknown path fails} -body {
    crosstalk::coupling_lines [crosstalk::channel_coupling $row] die_to_die
} -returnCodes error -match glob -result {coupling_lines: no path 'die_to_die'*}

# Check the data sources
test source-lines {a data input is a waveform behind 200 ohm, changed by an alter} -body {
    list [crosstalk::source_lines victim3 {0 0 3.5e-9 0 3.54e-9 1.8}] [crosstalk::alter_line victim3 {0 0 1e-8 0}]
} -result {{v_victim3 victim3_source 0 pwl(0 0 3.5e-9 0 3.54e-9 1.8)
r_victim3 victim3_source victim3 200} {alter @v_victim3[pwl] = [ 0 0 1e-8 0 ]}}

# Check the log
test log-good {a finished run passes} -body {
    crosstalk::check_log run "Circuit: deck\nNo. of Data Rows : 5500\ncrosstalk_run_complete\n"
} -result {}

test log-error {an error line fails} -body {
    crosstalk::check_log run "Error: unknown subckt: xrow\ncrosstalk_run_complete\n"
} -returnCodes error -match glob -result {run: ngspice reported 'Error: unknown subckt*}

test log-timestep {a time step failure fails} -body {
    crosstalk::check_log run "doAnalyses: TRAN:  Timestep too small; time = 1e-9\ncrosstalk_run_complete\n"
} -returnCodes error -match glob -result {*Timestep too small*}

test log-unfinished {a run without its closing line fails} -body {
    crosstalk::check_log run "No. of Data Rows : 5500\n"
} -returnCodes error -result {run: the run did not finish}

# Read the waves
test waves-read {the four columns are read as numbers} -body {
    set table [crosstalk::read_waves [file join $cases crosstalk_waves.txt]]
    list [lindex [measure::column $table victim] 3] [lindex [measure::column $table aggressor_current] 1]
} -result {7.1000000000e-02 -2.0000000000e-02}

test waves-missing {a missing file fails} -body {
    crosstalk::read_waves [file join $cases no_such_run.txt]
} -returnCodes error -match glob -result {read_columns: no file*}

test waves-garbled {a garbled number fails} -body {
    crosstalk::read_waves [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*is not a number*}

test waves-ragged {a short row fails} -body {
    crosstalk::read_waves [file join $cases ragged.txt]
} -returnCodes error -match glob -result {*values, not 4*}

test waves-columns {a file without the victim column fails} -body {
    crosstalk::read_waves [file join $cases waveform.txt]
} -returnCodes error -match glob -result {column: no vector 'victim'*}

# Check the mean
test mean-ramp {the mean of a ramp is its middle value} -body {
    lassign [grid 0 1e-9 {expr {2.0 * $t / 1e-9}}] times values
    within [crosstalk::mean $times $values 0.25e-9 0.75e-9] 1.0 1e-9
} -result 1

test mean-outside {a window outside the run fails} -body {
    lassign [grid 0 1e-9 {expr {1.0}}] times values
    crosstalk::mean $times $values 0.5e-9 1.5e-9
} -returnCodes error -match glob -result {mean: window * leaves the run*}

# Check the first lobe
test lobe-known {a 70 mV lobe on a 1 V baseline is read as 70 mV at its centre} -body {
    lassign [pulse 1.0 0.070 -0.050 8.26e-9] times values
    lassign [crosstalk::first_lobe $times $values 1.0 3e-9 11e-9] peak time
    list [within $peak 0.070 0.05e-3] [within $time 8.26e-9 2e-12]
} -result {1 1}

test lobe-half {a lobe of half the size is read at half the size} -body {
    lassign [pulse 1.0 0.035 -0.025 8.26e-9] times values
    lassign [crosstalk::first_lobe $times $values 1.0 3e-9 11e-9] peak time
    within $peak 0.035 0.05e-3
} -result 1

test lobe-larger-second {a first lobe smaller than the second is still the one read} -body {
    lassign [pulse 0.0 0.040 -0.070 8.26e-9] times values
    lassign [crosstalk::first_lobe $times $values 0.0 3e-9 11e-9] peak time
    list [within $peak 0.040 0.05e-3] [within $time 8.26e-9 2e-12]
} -result {1 1}

test lobe-wrong-sign {a pulse of the wrong sign fails} -body {
    lassign [pulse 1.0 -0.070 0.050 8.26e-9] times values
    crosstalk::first_lobe $times $values 1.0 3e-9 11e-9
} -returnCodes error -match glob -result {*wrong sign*}

test lobe-wrong-sign-small {a small negative first lobe before a larger positive one fails} -body {
    lassign [pulse 0.0 -0.040 0.070 8.26e-9] times values
    crosstalk::first_lobe $times $values 0.0 3e-9 11e-9
} -returnCodes error -match glob -result {*wrong sign*}

test lobe-open {a window that ends inside the lobe fails} -body {
    lassign [pulse 0.0 0.070 -0.050 8.26e-9] times values
    crosstalk::first_lobe $times $values 0.0 3e-9 8.27e-9
} -returnCodes error -match glob -result {*still open*}

test lobe-flat {a flat waveform fails} -body {
    lassign [grid 0 1e-9 {expr {0.5}}] times values
    crosstalk::first_lobe $times $values 0.5 0.1e-9 0.9e-9
} -returnCodes error -match glob -result {*flat*}

test lobe-garbled {a garbled sample fails} -body {
    crosstalk::first_lobe {0 1e-10 2e-10 3e-10} {0 0.07 0.0#7 0} 0.0 0 3e-10
} -returnCodes error -match glob -result {*is not a number*}

# Build a triangular lobe of height 1 on a baseline of 0.5
proc triangle {start rise fall} {
    grid 0 3e-9 [format {
        set top [expr {%1$s + %2$s}]
        expr {0.5 + ($t < %1$s ? 0.0 : $t < $top ? ($t - %1$s) / %2$s : $t < $top + %3$s ? ($top + %3$s - $t) / %3$s : 0.0)}
    } $start $rise $fall]
}

# Check the lobe span
test span-slow-fall {a lobe with a slow fall spans more time after its peak} -body {
    lassign [triangle 1e-9 100e-12 300e-12] times values
    lassign [crosstalk::lobe_span $times $values 0.5 1.0 1.1e-9] rise fall
    list [within $rise 1.05e-9 0.5e-12] [within $fall 1.25e-9 0.5e-12]
} -result {1 1}

test span-slow-rise {a lobe with a slow rise spans more time before its peak} -body {
    lassign [triangle 1e-9 300e-12 100e-12] times values
    lassign [crosstalk::lobe_span $times $values 0.5 1.0 1.3e-9] rise fall
    list [within $rise 1.15e-9 0.5e-12] [within $fall 1.35e-9 0.5e-12]
} -result {1 1}

test span-symmetric {a Gaussian lobe spans its full width at half height, centred on its peak} -body {
    lassign [pulse 1.0 0.070 -0.050 8.26e-9] times values
    lassign [crosstalk::lobe_span $times $values 1.0 0.070 8.26e-9] rise fall
    set half [expr {60e-12 * sqrt(2 * log(2))}]
    list [within $rise [expr {8.26e-9 - $half}] 0.5e-12] [within $fall [expr {8.26e-9 + $half}] 0.5e-12]
} -result {1 1}

test span-cut {a lobe that the run cuts before it falls to half fails} -body {
    lassign [triangle 2.7e-9 100e-12 500e-12] times values
    crosstalk::lobe_span $times $values 0.5 1.0 2.8e-9
} -returnCodes error -match glob -result {lobe_span: the lobe at * does not pass half its height on both sides}

test span-no-peak {a peak that is not positive fails} -body {
    lassign [triangle 1e-9 100e-12 300e-12] times values
    crosstalk::lobe_span $times $values 0.5 0.0 1.1e-9
} -returnCodes error -match glob -result {*is not positive*}

# Check the steady state
test above-first {the first pulse is found where it passes the level} -body {
    lassign [toggling 3e-9 625e-12 0.022] times values
    set time [crosstalk::first_above $times $values 0.011]
    within $time [expr {3e-9 + 150e-12 - 80e-12 * sqrt(2 * log(2))}] 2e-12
} -result 1

test above-never {a level the waveform never reaches fails} -body {
    lassign [toggling 3e-9 625e-12 0.022] times values
    crosstalk::first_above $times $values 0.030
} -returnCodes error -match glob -result {first_above: the waveform never reaches*}

test count-every-ui {toggling every UI gives one pulse a UI} -body {
    lassign [toggling 3e-9 625e-12 0.022] times values
    crosstalk::pulse_count $times $values 0.011 5.5e-9 [expr {5.5e-9 + 8 * 625e-12}]
} -result 8

test count-every-other-ui {toggling every second UI gives half as many} -body {
    lassign [toggling 3e-9 1250e-12 0.022] times values
    crosstalk::pulse_count $times $values 0.011 5.5e-9 [expr {5.5e-9 + 8 * 625e-12}]
} -result 4

test count-too-high {a level above the pulses counts none} -body {
    lassign [toggling 3e-9 625e-12 0.022] times values
    crosstalk::pulse_count $times $values 0.025 5.5e-9 10.5e-9
} -result 0

test largest-both-signs {the largest magnitude is found on either side and in either order} -body {
    list [crosstalk::largest {0.01 -0.03 0.02}] [crosstalk::largest {-0.01 0.03 -0.02}] \
        [crosstalk::largest {-0.03 0.02}] [crosstalk::largest {0.02 -0.03}]
} -result {0.03 0.03 0.03 0.03}

test largest-garbled {a garbled value fails} -body {
    crosstalk::largest {0.01 0.0z3}
} -returnCodes error -match glob -result {*is not a number*}

# Check the quiet transmitter
test quiet-coupled {a coupled current of 0.3 mA against a 21 mA pulse passes} -body {
    crosstalk::quiet run {0.0 0.3e-3 -0.2e-3} 21e-3
} -result 0.0003

test quiet-pulse {a pulse of either sign in a quiet coil fails} -body {
    list [catch {crosstalk::quiet run {0.0 -20e-3 0.0} 21e-3} first] $first \
        [catch {crosstalk::quiet run {0.0 2.2e-3 0.0} 21e-3} second] $second
} -result {1 {run: 20.00 mA in the coil of a quiet transmitter, over a tenth of 21.00 mA} 1 {run: 2.20 mA in the coil of a quiet transmitter, over a tenth of 21.00 mA}}

test quiet-no-reference {a reference that is not positive fails} -body {
    crosstalk::quiet run {0.0 0.3e-3} 0.0
} -returnCodes error -match glob -result {*is not positive*}


# Check the steady window
test steady-known {the window opens two and a half UIs after the first pulse and holds two pulses} -body {
    lassign [toggling 3e-9 625e-12 0.022] times values
    lassign [crosstalk::steady_window $times $values 625e-12 2 2] from to level
    set first [expr {3e-9 + 150e-12 - 80e-12 * sqrt(2 * log(2))}]
    list [within $from [expr {$first + 2.5 * 625e-12}] 2e-12] [within $to [expr {$first + 4.5 * 625e-12}] 2e-12] \
        [within $level 0.011 1e-6]
} -result {1 1 1}

test steady-every-other-ui {an aggressor that toggles every second UI fails} -body {
    lassign [toggling 3e-9 1250e-12 0.022] times values
    crosstalk::steady_window $times $values 625e-12 2 2
} -returnCodes error -result {steady_window: 1 pulses in 2 UIs, so the aggressor does not toggle every UI}

test steady-past-end {a steady state that would end after the run fails} -body {
    lassign [toggling 10.5e-9 625e-12 0.022] times values
    crosstalk::steady_window $times $values 625e-12 2 2
} -returnCodes error -match glob -result {steady_window: the steady state ends at *, after the run}

# Check the strobe instants
test strobe-instants {instants are one UI apart at the strobe phase, inside the window} -body {
    set instants [crosstalk::strobe_instants 8.26e-9 625e-12 5e-9 10e-9]
    list [llength $instants] [within [lindex $instants 0] 5.135e-9 1e-15] [within [lindex $instants end] 9.51e-9 1e-15]
} -result {8 1 1}

test strobe-empty {a window shorter than a UI between strobes fails} -body {
    crosstalk::strobe_instants 8.26e-9 625e-12 8.3e-9 8.8e-9
} -returnCodes error -match glob -result {strobe_instants: no strobe*}

test strobe-bad-ui {a UI that is not positive fails} -body {
    crosstalk::strobe_instants 8.26e-9 0 5e-9 10e-9
} -returnCodes error -match glob -result {*is not positive*}

# Check the worst sample
set steps {0 1e-9 2e-9 3e-9 4e-9}
test worst-negative-larger {a larger negative deviation wins after a smaller positive one} -body {
    crosstalk::worst_at $steps {1.0 1.003 0.995 1.0 1.0} 1.0 {1e-9 2e-9}
} -match glob -result {-0.0050000000000* 2e-9}

test worst-negative-first {a larger negative deviation wins before a smaller positive one} -body {
    crosstalk::worst_at $steps {1.0 0.995 1.003 1.0 1.0} 1.0 {1e-9 2e-9}
} -match glob -result {-0.0050000000000* 1e-9}

test worst-positive-larger {a larger positive deviation wins in both orders} -body {
    list [lindex [crosstalk::worst_at $steps {0 0.005 -0.003 0 0} 0.0 {1e-9 2e-9}] 0] \
        [lindex [crosstalk::worst_at $steps {0 -0.003 0.005 0 0} 0.0 {1e-9 2e-9}] 0]
} -result {0.005 0.005}

test worst-between {an instant between samples is interpolated} -body {
    within [lindex [crosstalk::worst_at $steps {0 0.004 0 0 0} 0.0 {1.5e-9}] 0] 0.002 1e-12
} -result 1

test worst-none {no instants fail} -body {
    crosstalk::worst_at $steps {0 0 0 0 0} 0.0 {}
} -returnCodes error -result {worst_at: no instants}

# Check the largest deviation in a window
test between-negative-later {a larger negative deviation wins after a smaller positive one, and the window is kept} -body {
    crosstalk::largest_between $steps {1.0 1.003 0.995 1.0 0.99} 1.0 0.5e-9 3.5e-9
} -match glob -result {-0.0050000000000* 2e-9}

test between-negative-first {a larger negative deviation wins before a smaller positive one} -body {
    crosstalk::largest_between $steps {1.0 0.995 1.003 1.0 0.99} 1.0 0.5e-9 3.5e-9
} -match glob -result {-0.0050000000000* 1e-9}

test between-outside {a window outside the run fails} -body {
    crosstalk::largest_between $steps {0 0 0 0 0} 0.0 3e-9 5e-9
} -returnCodes error -match glob -result {largest_between: window * leaves the run*}

test between-garbled {a garbled sample fails} -body {
    crosstalk::largest_between $steps {0 0.0x1 0 0 0} 0.0 0 4e-9
} -returnCodes error -match glob -result {*is not a number*}

# Check the share of the peak
test share-known {3.25 mV of a 65 mV peak is 5 %, whatever its sign} -body {
    list [within [crosstalk::share_pct 3.25e-3 65e-3] 5.0 1e-9] [within [crosstalk::share_pct -3.25e-3 65e-3] 5.0 1e-9]
} -result {1 1}

test share-no-peak {a victim peak that is not positive fails} -body {
    crosstalk::share_pct 3.25e-3 0.0
} -returnCodes error -match glob -result {*is not positive*}

test share-garbled {a garbled deviation fails} -body {
    crosstalk::share_pct 3.25x-3 65e-3
} -returnCodes error -match glob -result {*is not a number*}

# Serialiser latch starts
test latch-starts-lane {every tx_mux2 stage of tx_lane is started at 0 in each lane} -body {
    set text [bench::read_text [file join $here .. netlist tx_lane.spice]]
    set line [crosstalk::latch_starts $text {xtx_victim xtx_a}]
    list [regexp -all {=0} $line] [string match {.ic v(xtx_victim.xmux01.late_d1)=0 *} $line] \
        [string match {*v(xtx_a.xmux_late2.late_d1)=0} $line]
} -result {22 1 1}

test latch-starts-missing {a netlist without tx_lane fails} -body {
    crosstalk::latch_starts ".subckt tx_lane_clock a b\n.ends\n" {xtx_victim}
} -returnCodes error -match glob -result {*no tx_lane subcircuit*}

test latch-starts-few {a tx_lane with too few serialiser stages fails} -body {
    crosstalk::latch_starts "\n.subckt tx_lane a b\nxmux01 a b c q vdd vss tx_mux2\n.ends\n" {xtx_victim}
} -returnCodes error -match glob -result {*only 1 serialiser stages*}

cleanupTests
