# Lane testbench
source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] dll_lock.tcl]
namespace import ::bench::*

# Stop the bench with a message
proc fail {message} {
    puts stderr "lane: $message"
    exit 1
}

# Report progress
proc say {message} {
    report "lane: $message"
}

# Print lines and keep them, so that a bench that takes this bench's steps can print them too
set transcript {}
proc report {text} {
    global transcript
    puts $text
    flush stdout
    append transcript $text \n
}

# Read the corner
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set folder $env(SIGNOFF_DIR)
set vdd [measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) benches/lane.sp channel/channel.spice] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
set upper [lsort [glob -nocomplain netlist/*.spice]]
foreach cell {tx_lane tx_lane_clock rx_lane rx_clock} {
    if {[lsearch -glob $upper */$cell.spice] < 0} {
        fail "no netlist/$cell.spice"
    }
}
say "corner $env(SIGNOFF_CORNER) at $vdd V"
set python [file normalize build/venv/bin/python]
if {![file executable $python]} {
    fail "no Python environment at build/venv (make venv)"
}

# Refuse an rx_delay that holds a resistor, because the kit's fixed-width resistors ignore
# the m=7 that stands for the seven other strobe lines
set handle [open $env(SIGNOFF_NETLIST)]
set cells [read $handle]
close $handle
if {![regexp -nocase {\n\.subckt rx_delay\s.*?\n\.ends} $cells body]} {
    fail "no rx_delay in $env(SIGNOFF_NETLIST)"
}
if {[regexp -nocase {sky130_fd_pr__res_} $body]} {
    fail "rx_delay holds a resistor, which m=7 would not multiply"
}

# Timing of the bench clocks and data
set ui 625e-12
set period [expr {2 * $ui}]
set word [expr {8 * $ui}]
set edge 40e-12
set phase200 1e-9
set phase400 [expr {$phase200 + 2 * $ui}]
set phase800 [expr {$phase200 + $ui}]
set strobe_phase 0.7e-9
set strobe_edge 140e-12

# Largest simulator step, also used in every search run so that all runs share one time grid
set max_step 10e-12

# Serialiser order of tx_lane: the input that leaves in each UI of a word,
# and the UI at which the first bit of the word sampled at a clk200 rise leaves
set serial_order {0 4 2 6 1 5 3 7}
set serial_offset 3

# Threshold code that the logic adds out of reset, which the model and the lane's comparators take
if {[catch {package_constant rtl/reicoil_pkg.sv THRESHOLD_RESET} threshold_code]} {
    fail $threshold_code
}

# Nominal launch time of serial UI n
proc launch {n} {
    global phase200 ui serial_offset
    return [expr {$phase200 + ($n + $serial_offset) * $ui}]
}

# Write a deck from the template, keeping the named sections
# The sections are marked by comment lines because ngspice's .if loses the kit's parameters.
proc write_deck {name sections parameters stimulus control} {
    global folder upper env
    set handle [open benches/lane.sp]
    set kept {}
    set keep 1
    set found {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^\*> section (\S+)} $line -> marker]} {
            set keep [expr {$marker in $sections || $marker eq "end"}]
            lappend found $marker
            continue
        }
        if {$keep} {
            lappend kept $line
        }
    }
    close $handle
    foreach section $sections {
        if {$section ni $found} {
            error "write_deck: benches/lane.sp has no section $section"
        }
    }
    set template [join $kept \n]
    set includes [join [lmap path [concat $upper channel/channel.spice] {
        format {.include "%s"} [file normalize $path]
    }] \n]
    set deck [string map [list \
        @HEADER@ $env(SIGNOFF_HEADER) \
        @NETLIST@ $env(SIGNOFF_NETLIST) \
        @UPPER@ $includes \
        @START@ $::dll_start \
        @PARAMETERS@ $parameters \
        @STIMULUS@ $stimulus \
        @CONTROL@ $control] $template]
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    return $path
}

# Run a deck and refuse a failed simulation
proc run_deck {name} {
    global folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    say "$name: ngspice -b $name.sp"
    set status [catch {exec ngspice -b -o $log $deck 2>@1} output]
    return [check_deck $name $status $output]
}

# Run decks side by side, at most four at once, started in the order given, and refuse any failed lane deck
# Returns each run's exit status and output, for the decks of another script, which checks them itself.
proc run_decks {names {others {}}} {
    global folder
    set jobs {}
    foreach name $names {
        lappend jobs [list $name [list ngspice -b -o [file join $folder $name.log] [file join $folder $name.sp]]]
    }
    say "[join $names {, }]: ngspice -b side by side, at most four at once"
    set results [bench::run_pool $jobs 4]
    foreach name $names {
        if {$name ni $others} {
            check_deck $name {*}[dict get $results $name]
        }
    }
    return $results
}

# Refuse a run that failed, and give its log
proc check_deck {name status output} {
    global folder
    set log [file join $folder $name.log]
    if {![file readable $log]} {
        fail "$name: ngspice left no log\n$output"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {
        {(?i)^\s*error}
        {(?i)timestep too small}
        {(?i)simulation aborted}
        {(?i)could not find}
        {(?i)unknown subckt}
        {(?i)no such vector}
    } {
        if {[regexp -line $pattern $text line]} {
            fail "$name: ngspice reported '[string trim $line]' (see $log)"
        }
    }
    if {$status} {
        fail "$name: ngspice failed (see $log)\n$output"
    }
    if {![regexp -line {^lane_run_complete} $text]} {
        fail "$name: the run did not finish (see $log)"
    }
    set points ?
    set rejected ?
    regexp -line {^Transient timepoints = (\d+)} $text -> points
    regexp -line {^Rejected timepoints = (\d+)} $text -> rejected
    say "$name: done, $points time points ($rejected rejected), [format %.1f [cpu_seconds]] CPU seconds so far"
    return $text
}

# Source lines for static levels and waveforms, each through a source resistance
proc level_source {net value resistance} {
    return "v_$net ${net}_source 0 dc $value\nr_$net ${net}_source $net $resistance"
}
proc pwl_source {net points resistance} {
    return "v_$net ${net}_source 0 pwl([join $points { }])\nr_$net ${net}_source $net $resistance"
}

# Bits of a two's complement code, most significant first
proc code_bits {code} {
    if {$code < -128 || $code > 127} {
        error "code $code is outside -128 to 127"
    }
    set value [expr {$code & 0xff}]
    return [lmap weight {128 64 32 16 8 4 2 1} {expr {($value & $weight) != 0}}]
}

# Register levels of the four trim codes
set comparators {a_set a_reset b_set b_reset}
proc trim_lines {trims} {
    global comparators vdd
    set lines {}
    foreach comparator $comparators code $trims {
        foreach bit [code_bits $code] index {7 6 5 4 3 2 1 0} {
            lappend lines [level_source trim_${comparator}$index [expr {$bit * $vdd}] 1k]
        }
    }
    return [join $lines \n]
}

# Register levels of the two tap codes, stepped through code pairs at given times
# A code of -15 to 15 is a sign and a 4-bit size. The sign line high sends the tap against the
# polarity of the main pulse of the edge that it follows.
proc tap_lines {pairs changes} {
    global vdd edge
    set lines {}
    foreach tap {1 2} {
        set levels [lmap pair $pairs {
            set code [lindex $pair $tap-1]
            if {![string is integer -strict $code] || $code < -15 || $code > 15} {
                error "tap code '$code' is outside -15 to 15"
            }
            dict create s [expr {$code < 0}] 3 [expr {(abs($code) >> 3) & 1}] 2 [expr {(abs($code) >> 2) & 1}] \
                1 [expr {(abs($code) >> 1) & 1}] 0 [expr {abs($code) & 1}]
        }]
        foreach bit {s 3 2 1 0} {
            set level [dict get [lindex $levels 0] $bit]
            set points [list 0 [expr {$level * $vdd}]]
            foreach next [lrange $levels 1 end] change [lrange $changes 1 end] {
                set value [dict get $next $bit]
                if {$value != $level} {
                    lappend points $change [expr {$level * $vdd}] [expr {$change + $edge}] [expr {$value * $vdd}]
                    set level $value
                }
            }
            lappend lines [pwl_source tap${tap}_$bit $points 1k]
        }
    }
    return [join $lines \n]
}

# Register levels of the delay code, stepped through codes at given times
proc code_lines {codes changes} {
    global vdd edge
    set lines {}
    for {set index 0} {$index < 8} {incr index} {
        set weight [expr {1 << $index}]
        set level [expr {([lindex $codes 0] & $weight) != 0}]
        set points [list 0 [expr {$level * $vdd}]]
        foreach code [lrange $codes 1 end] change [lrange $changes 1 end] {
            set bit [expr {($code & $weight) != 0}]
            if {$bit != $level} {
                lappend points $change [expr {$level * $vdd}] [expr {$change + $edge}] [expr {$bit * $vdd}]
                set level $bit
            }
        }
        lappend lines [pwl_source code$index $points 1k]
    }
    return [join $lines \n]
}

# Data of the victim TX for a serial stream, one word per clk200 period
# A word changes half a clk200 period before the edge that samples it.
proc data_lines {stream {prefix d}} {
    global serial_order phase200 word edge vdd
    if {[llength $stream] % 8} {
        error "the stream of [llength $stream] bits is not whole words"
    }
    set lines {}
    for {set input 0} {$input < 8} {incr input} {
        set position [lsearch $serial_order $input]
        set level 0
        set points [list 0 0]
        for {set w 0} {$w < [llength $stream] / 8} {incr w} {
            set bit [lindex $stream [expr {8 * $w + $position}]]
            if {$bit != $level} {
                set change [expr {$phase200 + ($w - 0.5) * $word}]
                if {$change <= 0} {
                    error "the first word must be quiet, since it is sampled before the stream starts"
                }
                lappend points $change [expr {$level * $vdd}] [expr {$change + $edge}] [expr {$bit * $vdd}]
                set level $bit
            }
        }
        lappend lines [pwl_source $prefix$input $points 200]
    }
    return [join $lines \n]
}

# Static inputs of the clock lane: 1010
proc clock_lines {} {
    global serial_order vdd
    set lines {}
    for {set input 0} {$input < 8} {incr input} {
        set bit [expr {[lsearch $serial_order $input] % 2 == 0}]
        lappend lines [level_source toggle$input [expr {$bit * $vdd}] 200]
    }
    return [join $lines \n]
}

# Gain of the neighbours' copies of the clock lane's coil current: toggling or quiet
proc neighbour_lines {toggling} {
    return ".param neighbour_gain=$toggling"
}

# Parameters of a run
proc parameters {reset_release {strobe_phase {}}} {
    global ui edge phase200 phase400 phase800 strobe_edge
    if {$strobe_phase eq {}} {
        set strobe_phase $::strobe_phase
    }
    return [join [list \
        ".param ui=$ui edge=$edge strobe_edge=$strobe_edge" \
        ".param phase200=$phase200 phase400=$phase400 phase800=$phase800 strobe_phase=$strobe_phase" \
        ".param reset_release=$reset_release"] \n]
}

# Control lines shared by the runs
# KLU factors the lane's matrix several times faster than the default solver.
proc control_head {{solver klu}} {
    set lines [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10"]
    if {$solver eq "klu"} {
        lappend lines "option klu"
    }
    return [join $lines \n]
}
proc control_tail {} {
    return "rusage all\necho lane_run_complete\n.endc"
}

# Supplies whose energy is counted, and the sixteen decision streams
set supplies {vtx_bias vtx_dll vtx_data vtx_clock vrx_bias vrx_data vrx_clock vstrobe}
set outputs {}
foreach kind {set reset_n} {
    for {set index 0} {$index < 8} {incr index} {
        lappend outputs $kind$index
    }
}

# Control lines: simulate, then write supply currents as simulated and named waves on a fine grid
proc simulate_lines {name stop saves waves currents} {
    global folder max_step
    set name [file join $folder $name]
    set lines [list "save [join [concat $saves $currents] { }]" "tran 2p $stop 0 $max_step"]
    lappend lines "wrdata $name.supplies.txt [join $currents { }]"
    foreach {wave expression} $waves {
        lappend lines "let $wave = $expression"
    }
    lappend lines "linearize [join [dict keys $waves] { }]"
    lappend lines "wrdata $name.waves.txt [join [dict keys $waves] { }]"
    return [join $lines \n]
}

# Read a run's waves and supplies
proc read_run {name} {
    global folder max_step
    return [list \
        [measure::read_columns [file join $folder $name.waves.txt]] \
        [measure::read_columns [file join $folder $name.supplies.txt]]]
}

# Keep the crossings inside a window
proc within {crossings window} {
    lassign $window from to
    return [lmap crossing $crossings {expr {$crossing >= $from && $crossing <= $to ? $crossing : [continue]}}]
}

# UI of the isolated pulse in step 1
set isolated_ui 16

# Step 1's run of an isolated pulse through the whole lane
proc isolated_deck {} {
    global isolated_ui
    set stream [concat [lrepeat $isolated_ui 0] [lrepeat 16 1]]
    set isolated_stop 20e-9
    set stimulus [join [list \
        [data_lines $stream] \
        [clock_lines] \
        [neighbour_lines 0] \
        [tap_lines [list $::taps] {0}] \
        [trim_lines {0 0 0 0}] \
        [code_lines {0} {0}]] \n]
    set waves {
        sample {v(xrx.xsense.sample_p) - v(xrx.xsense.sample_n)}
        strobe {v(strobe)}
        strobe_a {v(xrx.strobe_a)}
        strobe_b {v(xrx.strobe_b)}
    }
    set saves {v(xrx.xsense.sample_p) v(xrx.xsense.sample_n) v(strobe) v(xrx.strobe_a) v(xrx.strobe_b)}
    set control [join [list [control_head] \
        [simulate_lines isolated $isolated_stop $saves $waves {i(vstrobe)}] \
        [control_tail]] \n]
    write_deck isolated {transmit clock_receiver front} [parameters 0.5e-9] $stimulus $control
}

# Delay codes of step 1's strobe line run, the times at which each is set and the window in which it is read
# Each power of two gives one code bit's weight, and 255 checks their sum
# A window opens only after the edges that entered the line before the code changed have left
# it, allowing 3.6 ns and 13 ps a code, more than the slow corner's delay. At ss the line's first
# edge leaves about 3.5 ns after its input's, so the code-0 window opens at 5 ns.
proc code_schedule {} {
    set code_steps {0 1 2 4 8 16 32 64 128 255}
    set code_changes {0}
    set code_windows {{5.0e-9 8.0e-9}}
    foreach code [lrange $code_steps 1 end] {
        set change [lindex $code_windows end 1]
        set start [expr {$change + 3.6e-9 + $code * 13e-12}]
        lappend code_changes $change
        lappend code_windows [list $start [expr {$start + 2.6e-9}]]
    }
    return [list $code_steps $code_changes $code_windows]
}

# Step 1's run of the strobe line through the codes, driven by a bench clock
proc delay_deck {} {
    lassign [code_schedule] code_steps code_changes code_windows
    set delay_stop [expr {[lindex $code_windows end 1] + 0.1e-9}]
    set stimulus [join [list \
        "vinput input_p input_n dc 0" \
        [trim_lines {0 0 0 0}] \
        [code_lines $code_steps $code_changes]] \n]
    set waves {
        strobe {v(strobe)}
        strobe_a {v(xrx.strobe_a)}
        strobe_b {v(xrx.strobe_b)}
    }
    set saves {v(strobe) v(xrx.strobe_a) v(xrx.strobe_b)}
    set control [join [list [control_head] \
        [simulate_lines delay $delay_stop $saves $waves {i(vstrobe)}] \
        [control_tail]] \n]
    write_deck delay {front bench_input bench_clock} [parameters 0.2e-9] $stimulus $control
}

# Step 1's search for the instant at which the comparator decides: the instant, after the 50 % point
# of its strobe edge, at which a step through zero on its input flips the decision, searched by
# bisection on the sense path
proc aperture_deck {} {
    global vdd edge strobe_phase max_step
    set aperture_input 10e-3
    set aperture_stop [expr {$strobe_phase + 0.9e-9}]
    set lines [list [control_head] "save v(xrx.sample_p) v(xrx.sample_n) v(strobe_a) a_set" \
        "let vdd_level = $vdd" \
        "let early = [expr {$strobe_phase - 0.35e-9}]" "let late = [expr {$strobe_phase + 0.6e-9}]" \
        "let zero_early = 0" "let zero_late = 0" "let strobe_time = 0"]
    for {set step 0} {$step < 9} {incr step} {
        lappend lines "let turn = (early + late) / 2" "let turned = turn + $edge" \
            "alter @vinput\[pwl\] = \[ 0 0 10p [expr {-$aperture_input}] \$&turn [expr {-$aperture_input}]\
            \$&turned $aperture_input \]" \
            "tran 2p $aperture_stop 0 $max_step" "let last = length(time) - 1" \
            "let sample = v(xrx.sample_p) - v(xrx.sample_n)" \
            "meas tran zero_time when sample=0 rise=1 td=\$&turn" \
            "meas tran edge_time when v(strobe_a)=[expr {$vdd / 2}] rise=1" \
            "let strobe_time = edge_time" "let decision = v(a_set)\[last\]" \
            "if decision > vdd_level / 2" "let early = turn" "let zero_early = zero_time" \
            "else" "let late = turn" "let zero_late = zero_time" "end"
    }
    lappend lines "echo lane_aperture \$&strobe_time \$&zero_early \$&zero_late" [control_tail]
    set stimulus [join [list "vinput input_p input_n pwl(0 0 10p 0)" [trim_lines {0 0 0 0}]] \n]
    write_deck aperture {sense bench_input} [parameters 1] $stimulus [join $lines \n]
}

# Step 1: find the isolated pulse and the strobe code from the runs of its three decks
proc strobe_step {} {
    global vdd ui period word edge strobe_phase comparators supplies outputs threshold_code max_step isolated_ui folder
    set level [expr {$vdd / 2}]
    say "step 1: isolated pulse and strobe code"

    # Read the restored clock late in the run, because its phase still settles for tens of ns
    # after the clock lane starts, while the AC-coupled clock preamp finds its baseline
    set settled {14e-9 20e-9}
    lassign [read_run isolated] table supply_table
    set times [measure::column $table time]
    set sample [measure::column $table sample]

    # Find the first-lobe peak within 4 ns of the launch
    set start [launch $isolated_ui]
    lassign [lindex [measure::first_lobe_peaks $times $sample [list [list [expr {$start + 2e-9}] 1]] 2e-9] 0] \
        isolated_peak peak_time
    set latency [expr {$peak_time - $start}]
    say "isolated pulse: first-lobe peak [format %.1f [expr {1e3 * $isolated_peak}]] mV,\
        [format %.0f [expr {1e12 * $latency}]] ps after the nominal launch"
    if {$isolated_peak < 0.01} {
        fail "isolated pulse: no pulse reached the StrongARM input"
    }

    # Phase of the restored clock and the strobe delay at code 0 in the lane
    set strobe [measure::column $table strobe]
    set phase_rise [measure::phase [within [measure::crossings $times $strobe $level rise] $settled] 0 $period]
    set phase_fall [measure::phase [within [measure::crossings $times $strobe $level fall] $settled] 0 $period]
    set lane_delay_a [measure::phase [within [measure::crossings $times [measure::column $table strobe_a] $level rise] \
        $settled] $phase_rise $period]
    set lane_delay_b [measure::phase [within [measure::crossings $times [measure::column $table strobe_b] $level rise] \
        $settled] $phase_fall $period]
    say "isolated pulse: strobe delay at code 0 in the lane [format %.0f [expr {1e12 * $lane_delay_a}]] ps (pair A),\
        [format %.0f [expr {1e12 * $lane_delay_b}]] ps (pair B)"

    # Read the delay of each code on the front end, driven by a bench clock
    lassign [code_schedule] code_steps code_changes code_windows
    lassign [read_run delay] table supply_table
    set times [measure::column $table time]
    set input_rise [measure::crossings $times [measure::column $table strobe] $level rise]
    set input_fall [measure::crossings $times [measure::column $table strobe] $level fall]
    set output_a [measure::crossings $times [measure::column $table strobe_a] $level rise]
    set output_b [measure::crossings $times [measure::column $table strobe_b] $level rise]
    set delays_a {}
    set delays_b {}
    foreach code $code_steps window $code_windows {
        set edges_a [within $output_a $window]
        set edges_b [within $output_b $window]
        if {[llength $edges_a] < 2 || [llength $edges_b] < 2} {
            fail "strobe: too few strobe edges at code $code"
        }
        set delay_a [measure::phase $edges_a [measure::phase [within $input_rise $window] 0 $period] $period]
        set delay_b [measure::phase $edges_b [measure::phase [within $input_fall $window] 0 $period] $period]

        # Unwrap against the line through the codes already measured
        set measured [llength $delays_a]
        if {$measured} {
            set slope_a 0.0
            set slope_b 0.0
            if {$measured >= 2} {
                set span [expr {double([lindex $code_steps $measured-1] - [lindex $code_steps 0])}]
                set slope_a [expr {([lindex $delays_a end] - [lindex $delays_a 0]) / $span}]
                set slope_b [expr {([lindex $delays_b end] - [lindex $delays_b 0]) / $span}]
            }
            set delay_a [measure::unwrap $delay_a [expr {[lindex $delays_a 0] + $slope_a * $code}] $period]
            set delay_b [measure::unwrap $delay_b [expr {[lindex $delays_b 0] + $slope_b * $code}] $period]
        }
        lappend delays_a $delay_a
        lappend delays_b $delay_b
        say "strobe: code $code, delay [format %.0f [expr {1e12 * $delay_a}]] ps (pair A),\
            [format %.0f [expr {1e12 * $delay_b}]] ps (pair B) from the bench clock"
    }

    # Count the whole periods of the code-0 delay from the first edge through the line, since the
    # phases above give it only modulo a strobe period. The first edge leaves a line that starts
    # from its operating point, so it may take up to about 250 ps longer than the settled edges.
    set first_delay [expr {[lindex $output_a 0] - [lindex $input_rise 0]}]
    set line_delay [expr {[lindex $delays_a 0] + $period * round(($first_delay - [lindex $delays_a 0]) / $period)}]
    if {abs($first_delay - $line_delay) > 0.3 * $period} {
        fail "strobe: the first edge took [format %.0f [expr {1e12 * $first_delay}]] ps through the line, against\
            [format %.0f [expr {1e12 * [lindex $delays_a 0]}]] ps modulo the period"
    }

    # Move the front-end delays onto the lane's restored clock, whose edges differ from the bench clock's
    set shift_a [measure::wrap [expr {$lane_delay_a - [lindex $delays_a 0]}] $period]
    set shift_b [measure::wrap [expr {$lane_delay_b - [lindex $delays_b 0]}] $period]
    set delays_a [lmap delay $delays_a {expr {$delay + $shift_a}}]
    set line_delay [expr {$line_delay + $shift_a}]
    say "strobe: the line delays the restored clock by [format %.0f [expr {1e12 * $line_delay}]] ps at code 0"
    set delays_b [lmap delay $delays_b {expr {$delay + $shift_b}}]

    # Read when the comparator decides
    set log [read_text [file join $folder aperture.log]]
    if {![regexp -line {^lane_aperture (\S+) (\S+) (\S+)} $log -> strobe_time zero_early zero_late]} {
        fail "aperture: the search printed no result"
    }
    foreach value [list $strobe_time $zero_early $zero_late] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "aperture: the search did not bracket the decision ($strobe_time $zero_early $zero_late)"
        }
    }
    set aperture [expr {($zero_early + $zero_late) / 2 - $strobe_time}]
    if {$aperture < -100e-12 || $aperture > 500e-12} {
        fail "aperture: [format %.0f [expr {1e12 * $aperture}]] ps is no comparator's aperture"
    }
    say "aperture: the comparator decides [format %.0f [expr {1e12 * $aperture}]] ps after its strobe edge"

    # Put the earlier pair's decision on the peak
    # Pulses come every UI, so each pair edge is wrapped to the nearest UI. A pulse one UI after a
    # pulse of the other sign peaks later and lower than an isolated one, so neither pair decides
    # before the isolated peak. Of the codes a UI apart that do so within one step, the lowest is taken.
    set skew {}
    set earliest {}
    foreach delay_a $delays_a delay_b $delays_b {
        set apart [measure::wrap [expr {$phase_fall + $delay_b - $phase_rise - $delay_a}] $ui]
        lappend skew $apart
        lappend earliest [expr {$delay_a + min(0.0, $apart) + $aperture}]
    }
    set step [expr {([lindex $earliest end] - [lindex $earliest 0]) / 255.0}]
    lassign [measure::pick_code $code_steps $earliest [expr {$peak_time - $phase_rise}] $ui 0 255 $step] \
        strobe_code strobe_error
    set pair_skew [lindex [measure::sample $code_steps $skew [list $strobe_code]] 0]
    say "strobe: code $strobe_code puts the earlier decision [format %.1f [expr {1e12 * $strobe_error}]] ps from the peak,\
        pair B [format %.1f [expr {1e12 * $pair_skew}]] ps after pair A"

    # Energy of one strobe line at its largest code
    lassign [lindex $code_windows end] from to
    set line_periods [expr {floor(($to - $from) / $period)}]
    set line_energy [measure::supply_energy [measure::column $supply_table time] \
        [measure::column $supply_table i(vstrobe)] $vdd $from [expr {$from + $line_periods * $period}]]
    set line_energy [expr {$line_energy / (2 * $line_periods)}]
    say "strobe: one line at code 255 draws [format %.3f [expr {1e12 * $line_energy}]] pJ a UI"
    if {$line_energy <= 0} {
        fail "strobe: the line drew no energy"
    }

    return [dict create latency $latency strobe_code $strobe_code strobe_error $strobe_error \
        line_energy $line_energy aperture $aperture phase_rise $phase_rise phase_fall $phase_fall \
        code_steps $code_steps delays_a $delays_a delays_b $delays_b skew $skew earliest $earliest line_delay $line_delay \
        peak_phase [expr {$peak_time - $phase_rise}]]
}

# Step 2: take bit 0's strobe and trim codes from the logic's training on the model
# Bit 0's StrongARMs have only this corner's systematic offset in the front-end file, as the
# transistor lane's have, and bit 0 trains with both neighbours toggling, as in the lane, so its
# trims apply to it. The trims hold the threshold code, added by the logic.
proc trained_codes {strobe codes} {
    global ui
    set text [read_text $codes]
    if {![regexp -line {^strobe 0 (-?\d+)$} $text -> code] || $code < 0 || $code > 255} {
        fail "training: $codes holds no strobe code for bit 0"
    }
    set trims {}
    foreach index {0 1 2 3} {
        if {![regexp -line "^trim 0 $index (-?\\d+)\$" $text -> trim] || $trim < -128 || $trim > 127} {
            fail "training: $codes holds no trim $index for bit 0"
        }
        lappend trims $trim
    }
    set code_steps [dict get $strobe code_steps]
    set delay [lindex [measure::sample $code_steps [dict get $strobe earliest] [list $code]] 0]
    dict set strobe strobe_code $code
    dict set strobe strobe_error [measure::wrap [expr {$delay - [dict get $strobe peak_phase]}] $ui]

    # Find pair A's decision instant after its UI's launch, within half a UI of the peak as the model's best instant
    set latency [dict get $strobe latency]
    set delay_a [lindex [measure::sample $code_steps [dict get $strobe delays_a] [list $code]] 0]
    set decision [expr {[dict get $strobe phase_rise] + $delay_a + [dict get $strobe aperture] - [launch 0]}]
    set decision [expr {$latency + [measure::wrap [expr {$decision - $latency}] $ui]}]
    say "training: bit 0 trained to strobe code $code and trims $trims; pair A decides\
        [format %.0f [expr {1e12 * $decision}]] ps after its UI's launch, the earlier pair\
        [format %.1f [expr {1e12 * [dict get $strobe strobe_error]}]] ps from the peak"
    return [list $strobe [dict create trims $trims]]
}

# Compared bits of each segment of step 3's PRBS7 run, whole words in all but the last
# The run is kept whole, because the restored clock's phase against the data still moves by about
# 10 ps over its 127 bits, and segments of 32 bits, each from the lock, saw only its first 20 ns.
set prbs_segments {127}

# Deck of one segment of step 3
proc prbs_deck {name stream stop strobe_code trims} {
    global supplies outputs
    set stimulus [join [list \
        [data_lines $stream] \
        [clock_lines] \
        [neighbour_lines 1] \
        [tap_lines [list $::taps] {0}] \
        [trim_lines $trims] \
        [code_lines [list $strobe_code] {0}]] \n]
    set waves [list \
        sample {v(xrx.xfront.xsense.sample_p) - v(xrx.xfront.xsense.sample_n)} \
        strobe_a {v(xrx.xfront.strobe_a)} \
        strobe_b {v(xrx.xfront.strobe_b)} \
        clk200 {v(clk200)}]
    set saves {v(xrx.xfront.xsense.sample_p) v(xrx.xfront.xsense.sample_n) v(xrx.xfront.strobe_a) v(xrx.xfront.strobe_b)
        v(clk200)}
    foreach output $outputs {
        lappend waves $output "v($output)"
        lappend saves "v($output)"
    }
    set control [join [list [control_head] \
        [simulate_lines $name $stop $saves $waves [lmap supply $supplies {format i(%s) $supply}]] \
        [control_tail]] \n]
    write_deck $name {transmit clock_receiver lane} [parameters 0.5e-9] $stimulus $control
}

# Step 3: run PRBS7 with both neighbours toggling and print the figures
# The 127 compared bits are sent as segments on word boundaries, each its own run from the lock,
# so that the segments run side by side. Every figure is taken over the compared bits of all the
# segments together, as over one run.
proc prbs_step {strobe trim model} {
    global vdd ui period word edge strobe_phase comparators supplies outputs threshold_code max_step prbs_segments
    set level [expr {$vdd / 2}]
    dict with strobe {}
    set trims [dict get $trim trims]

    if {[llength $prbs_segments] > 1} {
        say "step 3: PRBS7 at 1.6 Gb/s as [llength $prbs_segments] segments side by side, both neighbours toggling"
    } else {
        say "step 3: PRBS7 at 1.6 Gb/s, both neighbours toggling"
    }
    set prbs [measure::prbs7 127]
    set names {}
    set first 0
    foreach count $prbs_segments {
        set name prbs[expr {[llength $names] + 1}]
        lassign [measure::prbs_segment $prbs $first $count 8 16 17] stream first_compared
        prbs_deck $name $stream [expr {[launch [llength $stream]] + $latency + 2e-9}] $strobe_code $trims
        dict set segments $name [dict create first $first count $count stream $stream first_compared $first_compared]
        lappend names $name
        incr first $count
    }
    if {$first != [llength $prbs]} {
        fail "prbs: the segments hold $first bits, not [llength $prbs]"
    }
    run_decks $names

    set aligned {}
    set longest 0
    set pulse_count 0
    set all_peaks {}
    set all_offsets {}
    set all_decisions {}
    set all_values {}
    set all_changes {}
    set all_levels {}
    foreach supply $supplies {
        set supply_energy($supply) 0.0
        set supply_bits($supply) 0
    }
    foreach name $names {
        dict with segments $name {}
        lassign [read_run $name] table supply_table
        set times [measure::column $table time]
        set sample [measure::column $table sample]

        # Sample the sixteen decision streams at each rising edge of the word clock
        set word_edges [measure::crossings $times [measure::column $table clk200] $level rise]
        if {[llength $word_edges] < [llength $stream] / 8 - 1} {
            fail "prbs: only [llength $word_edges] word clock edges in $name"
        }
        for {set index 0} {$index < 8} {incr index} {
            set set_bits($index) [measure::logic [measure::sample $times [measure::column $table set$index] $word_edges] $vdd]
            set reset_n_bits($index) [measure::logic [measure::sample $times [measure::column $table reset_n$index] $word_edges] $vdd]
        }
        set set_stream {}
        set reset_n_stream {}
        for {set w 0} {$w < [llength $word_edges]} {incr w} {
            for {set index 0} {$index < 8} {incr index} {
                lappend set_stream [lindex $set_bits($index) $w]
                lappend reset_n_stream [lindex $reset_n_bits($index) $w]
            }
        }

        # Rebuild the level and keep it with the bits sent for the alignment of all segments
        set received [measure::rebuild $set_stream $reset_n_stream 0]
        lappend aligned [list [lrange $prbs $first [expr {$first + $count - 1}]] $received]
        set longest [expr {max($longest, [llength $received])}]

        # Find the first-lobe peak of every pulse among the compared bits
        set strobe_edges [lsort -real [concat \
            [measure::crossings $times [measure::column $table strobe_a] $level rise] \
            [measure::crossings $times [measure::column $table strobe_b] $level rise]]]
        set pulses {}
        for {set n $first_compared} {$n < $first_compared + $count} {incr n} {
            set change [expr {[lindex $stream $n] - [lindex $stream $n-1]}]
            if {$change} {
                lappend pulses [list [expr {[launch $n] + $latency}] $change]
            }
        }
        incr pulse_count [llength $pulses]
        lappend all_peaks {*}[lmap peak [measure::first_lobe_peaks $times $sample $pulses [expr {$ui / 2}]] {
            lindex $peak 0
        }]

        # Take each UI's decision at the strobe edge nearest its launch plus the latency, the instants
        # that the model is given
        set decision_edges [lmap strobe_time $strobe_edges {expr {$strobe_time + $aperture}}]
        set instants {}
        for {set n $first_compared} {$n < $first_compared + $count} {incr n} {
            lappend instants [expr {[launch $n] + $latency}]
            lappend all_changes [expr {[lindex $stream $n] - [lindex $stream $n-1]}]
            lappend all_levels [lindex $stream $n]
        }
        set chosen [measure::nearest $decision_edges $instants]
        lappend all_decisions {*}[lmap decision $chosen instant $instants {expr {$decision - $instant + $latency}}]
        lappend all_offsets {*}[lmap decision $chosen instant $instants {expr {$decision - $instant}}]
        if {[lsort -real $chosen] ne $chosen} {
            fail "prbs: the decisions in $name are out of order"
        }
        lappend all_values {*}[measure::sample $times $sample $chosen]

        # Energy over the compared bits for the data supplies and whole clock periods for the others
        set supply_times [measure::column $supply_table time]
        set transmit_start [expr {[launch $first_compared] - $ui / 2}]
        foreach supply $supplies {
            set bits [expr {$supply in {vtx_data vrx_data} ? $count : 2 * (($count + 1) / 2)}]
            set from [expr {[string match vtx* $supply] ? $transmit_start : $transmit_start + $latency}]
            set energy [measure::supply_energy $supply_times [measure::column $supply_table i($supply)] $vdd \
                $from [expr {$from + $bits * $ui}]]
            if {$energy <= 0} {
                fail "energy: $supply drew no energy in $name"
            }
            set supply_energy($supply) [expr {$supply_energy($supply) + $energy}]
            incr supply_bits($supply) $bits
        }
    }

    # Align all segments at one lag and count errors
    set lags {}
    for {set lag 0} {$lag < $longest} {incr lag} {
        lappend lags $lag
    }
    set result [measure::align_segments $aligned $lags]
    say "prbs: [dict get $result errors] errors in [dict get $result compared] bits at received bit\
        [dict get $result lag][expr {[llength $names] > 1 ? " of each segment" : ""}],\
        [dict get $result next_errors] at the next best alignment"

    set pulse_peak [measure::smallest $all_peaks]
    set threshold [dict get $model threshold_v]
    lassign [measure::sampling_margins $all_values $all_changes $all_levels $threshold] detect hold
    set lane_margin [expr {min($detect, $hold)}]
    say "prbs: $pulse_count pulses, smallest first-lobe peak [format %.1f [expr {1e3 * $pulse_peak}]] mV"
    say "prbs: at each UI's launch plus [format %.0f [expr {1e12 * $latency}]] ps, decisions\
        [format %.0f [expr {1e12 * [measure::smallest $all_offsets]}]] to\
        [format %.0f [expr {1e12 * [tcl::mathfunc::max {*}$all_offsets]}]] ps from it; detect margin\
        [format %.1f [expr {1e3 * $detect}]] mV, hold margin [format %.1f [expr {1e3 * $hold}]] mV at the\
        threshold of [format %.2f [expr {1e3 * $threshold}]] mV"

    # Compare the model's prediction of the whole PRBS7 stream with the transistors, at the same
    # decision instants and with the same taps and threshold
    set stream [concat [lrepeat 8 0] [lrange $prbs end-15 end] $prbs [lrange $prbs 0 16]]
    lassign [model_compare $model $stream 24 [llength $prbs] $all_decisions $threshold $::taps] \
        model_peak model_margin
    set peak_error [expr {100 * abs($model_peak - $pulse_peak) / $pulse_peak}]
    set margin_error [expr {100 * abs($model_margin - $lane_margin) / abs($lane_margin)}]
    say "compare: smallest first-lobe peak [format %.2f [expr {1e3 * $model_peak}]] mV in the model against\
        [format %.2f [expr {1e3 * $pulse_peak}]] mV; sampling margin [format %.2f [expr {1e3 * $model_margin}]] mV\
        against [format %.2f [expr {1e3 * $lane_margin}]] mV, at [format %.2f [expr {1e3 * $threshold}]] mV"

    # Energy a bit of each supply over the compared bits of all segments
    foreach supply $supplies {
        set per_bit($supply) [expr {1e12 * $supply_energy($supply) / $supply_bits($supply)}]
    }
    set energy_tx_data $per_bit(vtx_data)
    set energy_tx_dll $per_bit(vtx_dll)
    set energy_tx_clock $per_bit(vtx_clock)
    set energy_rx_data $per_bit(vrx_data)
    set energy_rx_clock $per_bit(vrx_clock)
    set energy_bias [expr {$per_bit(vtx_bias) + $per_bit(vrx_bias)}]
    set energy_strobe [expr {$per_bit(vstrobe) + 7e12 * $line_energy}]
    set energy_total [expr {$energy_tx_data + $energy_tx_dll + $energy_tx_clock + $energy_rx_data \
        + $energy_rx_clock + $energy_bias + $energy_strobe}]
    say "energy: TX data [format %.2f $energy_tx_data], tx_dll [format %.2f $energy_tx_dll],\
        TX clock [format %.2f $energy_tx_clock], RX data [format %.2f $energy_rx_data],\
        RX clock [format %.2f $energy_rx_clock], bias generators [format %.2f $energy_bias],\
        eight strobe lines [format %.2f $energy_strobe], total [format %.2f $energy_total] pJ a bit"

    # Figures
    puts "bit_errors = [dict get $result errors]"
    puts "bits_compared = [dict get $result compared]"
    puts "pulse_peak_mv = [format %.2f [expr {1e3 * $pulse_peak}]]"
    puts "prbs_margin_mv = [format %.2f [expr {1e3 * $lane_margin}]]"
    puts "peak_error_pct = [format %.2f $peak_error]"
    puts "margin_error_pct = [format %.2f $margin_error]"
    puts "energy_pj_per_bit = [format %.3f $energy_total]"
    puts "energy_tx_data_pj = [format %.3f $energy_tx_data]"
    puts "energy_tx_dll_pj = [format %.3f $energy_tx_dll]"
    puts "energy_tx_clock_pj = [format %.3f $energy_tx_clock]"
    puts "energy_rx_data_pj = [format %.3f $energy_rx_data]"
    puts "energy_rx_clock_pj = [format %.3f $energy_rx_clock]"
    puts "energy_strobe_pj = [format %.3f $energy_strobe]"
    puts "energy_bias_pj = [format %.3f $energy_bias]"
    puts "strobe_code = $strobe_code"
    puts "strobe_error_ps = [format %.1f [expr {1e12 * $strobe_error}]]"
    foreach comparator $comparators code $trims {
        puts "trim_${comparator}_code = $code"
    }
}

# Model step 1: the victim's pulses, its tap pulses and both aggressors' response at the StrongARM input
# The strobe is parked, so that no kickback lands on the responses, and the clock lane's
# transmitter sends the aggressors' transition, whose coil current both neighbours copy.
proc pulse_deck {} {
    global ui
    # Send an isolated rise, a fall and a rise one UI apart, an isolated fall, a rise and a fall one
    # UI apart, then an isolated rise and fall with tap 1 at 15 and tap 2 at 0, the same with the taps
    # swapped, and the aggressors' rise, each 8 UI after the one before. The aggressors then toggle
    # every UI, and their settled wave is read over two UI from a rise at UI 95.
    set victim [concat [lrepeat 16 0] [lrepeat 8 1] 0 [lrepeat 7 1] [lrepeat 8 0] 1 [lrepeat 7 0] \
        [lrepeat 8 1] [lrepeat 8 0] [lrepeat 8 1] [lrepeat 32 0]]
    set aggressor [concat [lrepeat 80 0] [lrepeat 8 1] {*}[lrepeat 8 {0 1}]]
    set events [dict create victim_rise_s [launch 16] victim_fall_rise_s [launch 24] victim_fall_s [launch 32] \
        victim_rise_fall_s [launch 40] tap1_rise_s [launch 48] tap1_fall_s [launch 56] \
        tap2_rise_s [launch 64] tap2_fall_s [launch 72] aggressor_rise_s [launch 80] aggressor_toggle_s [launch 95]]

    # Set the tap codes as the logic would, in quiet spans at least two UI after the last tap fired
    set tap_pairs {{0 0} {15 0} {0 15} {0 0}}
    set tap_changes [list 0 [launch 45] [launch 61] [launch 77]]
    set stop [expr {[launch 97] + 0.1e-9}]
    set stimulus [join [list \
        [data_lines $victim] \
        [data_lines $aggressor toggle] \
        [neighbour_lines 1] \
        [tap_lines $tap_pairs $tap_changes] \
        [trim_lines {0 0 0 0}]] \n]
    set waves {sample {v(xrx.sample_p) - v(xrx.sample_n)}}
    set control [join [list [control_head] \
        [simulate_lines pulses $stop {v(xrx.sample_p) v(xrx.sample_n)} $waves {i(vtx_data)}] \
        [control_tail]] \n]
    write_deck pulses {transmit clock_end sense} [parameters 0.5e-9 1] $stimulus $control
    return $events
}

# Model step 2: noise at the StrongARM input and kickback on the sense path, and the StrongARM's
# own noise from a fixture driven by ideal sources
# KLU is left out, because it breaks .noise. The StrongARM's noise is not taken from .noise: its
# operating point with the strobe high is latched, with the input pair in triode, so .noise reads
# 5 to 9 mV there. The input pair's thermal noise is integrated over the boxcar bandwidth of the
# integration phase instead, from the pair's gm during that phase, with gamma taken as 1.
proc noise_deck {} {
    global vdd ui strobe_phase strobe_edge comparators max_step
    set fixture {
        vsa_supply vdd_sa 0 {vdd}
        vsa_common sa_common 0 dc 1.0
        vsa_input sa_in_p sa_common dc 0
        vsa_reference sa_in_n sa_common dc 0
        vsa_clock sa_clk 0 pulse(0 {vdd} 640p 40p 40p 500p 1.25n)
        xsa sa_in_p sa_in_n sa_clk 0 0 0 0 0 0 0 0 sa_out_p sa_out_n vdd_sa 0 rx_strongarm
    }
    set gm "@m.xsa.xminput_p.msky130_fd_pr__nfet_01v8_lvt\[gm\]"
    set before [expr {$strobe_phase - 20e-12}]
    set next [expr {$strobe_phase + $ui + $strobe_edge / 2}]
    set stop [expr {$next + 0.2e-9}]
    set lines [list [control_head none] "noise v(xrx.sample_p, xrx.sample_n) vinput dec 20 1e5 30e9" \
        "echo model_preamp_noise \$&onoise_total" \
        "save v(xrx.sample_p) v(xrx.sample_n) v(xsa.drain_p) v(xsa.drain_n) $gm"]
    foreach {run code} {high 127 low -128} {
        foreach comparator $comparators bits [lrepeat 4 [code_bits $code]] {
            foreach bit $bits index {7 6 5 4 3 2 1 0} {
                lappend lines "alter v_trim_$comparator$index dc = [expr {$bit * $vdd}]"
            }
        }
        lappend lines "tran 2p $stop 0 $max_step" \
            "let sample = v(xrx.sample_p) - v(xrx.sample_n)" \
            "let common = (v(xsa.drain_p) + v(xsa.drain_n)) / 2" \
            "meas tran before find sample at=$before" \
            "meas tran next find sample at=$next" \
            "meas tran integrated when common=[expr {$vdd - 0.4}] fall=1 td=0.66n" \
            "let middle = (0.66n + integrated) / 2" \
            "meas tran transconductance find $gm at=\$&middle" \
            "echo model_kick $run \$&before \$&next \$&integrated \$&transconductance"
    }
    lappend lines [control_tail]
    set stimulus [join [list "vinput input_p input_n dc 0 ac 1" [trim_lines {0 0 0 0}] $fixture] \n]
    write_deck noise {sense bench_input} [parameters 1] $stimulus [join $lines \n]
}

# Read the noise run
proc noise_read {} {
    global folder env
    say "model: noise, kickback and the StrongARM's integration phase"
    set log [read_text [file join $folder noise.log]]

    # Read the preamp's noise and each run's kick, integration time and input pair gm
    if {![regexp -line {^model_preamp_noise (\S+)$} $log -> preamp] || ![string is double -strict $preamp] \
        || $preamp <= 0} {
        fail "noise: no preamp noise"
    }
    foreach run {high low} {
        if {![regexp -line "^model_kick $run (\\S+) (\\S+) (\\S+) (\\S+)\$" $log -> \
                at_before($run) at_next($run) integrated($run) transconductance($run)]} {
            fail "noise: no kickback reading for the $run run"
        }
        foreach value [list $at_before($run) $at_next($run) $integrated($run) $transconductance($run)] {
            measure::number $value "noise: $run run"
        }
    }
    set kickback [expr {abs(($at_next(high) - $at_before(high)) - ($at_next(low) - $at_before(low))) / 2}]
    set integration [expr {$integrated(high) - 0.66e-9}]
    set gm_integrating $transconductance(high)
    if {$integration <= 10e-12 || $integration > 0.5e-9} {
        fail "noise: the StrongARM integrates for [format %.0f [expr {1e12 * $integration}]] ps, no comparator's time"
    }
    if {$gm_integrating < 1e-4 || $gm_integrating > 0.1} {
        fail "noise: the input pair's gm of $gm_integrating S is no integrating pair's"
    }

    # Integrate both input devices' thermal noise over the boxcar bandwidth 1 / (2 T)
    set kt [expr {1.380649e-23 * (273.15 + [measure::number $env(SIGNOFF_TEMP) SIGNOFF_TEMP])}]
    set strongarm [expr {sqrt(2 * 4 * $kt / $gm_integrating / (2 * $integration))}]
    say "noise: preamp [format %.3f [expr {1e3 * $preamp}]] mV rms at the StrongARM input, StrongARM\
        [format %.3f [expr {1e3 * $strongarm}]] mV rms (integration [format %.0f [expr {1e12 * $integration}]] ps,\
        gm [format %.2f [expr {1e3 * $gm_integrating}]] mS), kickback [format %.3f [expr {1e3 * $kickback}]] mV"
    return [dict create noise_preamp_v $preamp noise_strongarm_v $strongarm kickback_v $kickback]
}

# Model step 3: the StrongARM's trip points at codes 0, -128 and 127 from the offset bench's search
proc trip_deck {} {
    global folder env
    write_text [file join $folder trips.sp] [fill_template [read_text benches/offset.sp] \
        [dict create HEADER $env(SIGNOFF_HEADER) NETLIST $env(SIGNOFF_NETLIST) SUPPLY $env(SIGNOFF_VDD)]]
}

# Read the trip points from the search's run, refusing a run that failed or reported an error
proc trip_read {status output} {
    global folder
    say "model: trip points of the StrongARM at codes 0, -128 and 127"
    source [file join [file dirname [file normalize [info script]]] offset.tcl]
    set log [file join $folder trips.log]
    if {![file readable $log]} {
        fail "trips: ngspice left no log\n$output"
    }
    set text "[read_text $log]\n$output"
    if {$status} {
        fail "trips: ngspice failed (see $log)\n$output"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|\merror:} $line]} {
            fail "trips: ngspice reported \"[string trim $line]\" (see $log)"
        }
    }
    set search [parse_search $text]
    set figures [offset_figures $search]
    set raw [expr {1e-3 * [dict get $search raw_trip_mv]}]
    set low [expr {1e-3 * [dict get $search low_trip_mv]}]
    set high [expr {1e-3 * [dict get $search high_trip_mv]}]
    say "trips: [format %.2f [expr {1e3 * $raw}]] mV at code 0, [format %.1f [expr {1e3 * $low}]] mV at -128,\
        [format %.1f [expr {1e3 * $high}]] mV at 127, LSB [format %.3f [dict get $figures lsb_mv]] mV"
    return [dict create raw_trip_v $raw trim_low_v $low trim_high_v $high \
        trim_lsb_v [expr {1e-3 * [dict get $figures lsb_mv]}]]
}

# Model step 4: write the block figures, run the model and the logic's training on it
proc model_step {strobe events trip_result} {
    global folder ui threshold_code env
    set noise [noise_read]
    set trips [trip_read {*}$trip_result]

    # Place pair A's decision at code 0 within a UI of the pulse's peak
    set latency [dict get $strobe latency]
    set decision [expr {[dict get $strobe phase_rise] + [lindex [dict get $strobe delays_a] 0] \
        + [dict get $strobe aperture] - [launch 0]}]
    set strobe0 [expr {$latency + [measure::wrap [expr {$decision - $latency}] [expr {2 * $ui}]]}]
    set delays [lmap delay [dict get $strobe delays_a] {expr {$delay - [lindex [dict get $strobe delays_a] 0]}}]

    set lines [list "corner $env(SIGNOFF_CORNER)" "ui_s $ui" "response_s 5e-9" \
        "threshold_code $threshold_code" "strobe0_s $strobe0" \
        "pair_skew_s [lindex [dict get $strobe skew] 0]" \
        "line_delay0_s [dict get $strobe line_delay]" \
        "delay_codes [dict get $strobe code_steps]" "delay_s $delays"]
    dict for {name value} [dict merge $events $noise $trips] {
        lappend lines "$name $value"
    }
    set blocks [file join $folder blocks.txt]
    write_text $blocks [join $lines \n]\n
    set frontend [file join $folder frontend_$env(SIGNOFF_CORNER).txt]

    # Run the model on one thread
    say "model: statistical eye"
    global python
    set env(OMP_NUM_THREADS) 1
    set env(OPENBLAS_NUM_THREADS) 1
    if {[catch {exec $python -m model.reicoil_model $blocks [file join $folder pulses.waves.txt] \
            --frontend $frontend 2>@1} output]} {
        fail "model: $output"
    }
    report $output
    step_done "the model"
    set codes [train $frontend]

    # Name the lobe that bit 0's trained strobe code samples
    if {$codes ne {}} {
        if {[catch {exec $python -m model.reicoil_model $blocks [file join $folder pulses.waves.txt] \
                --codes $codes 2>@1} output]} {
            fail "model: $output"
        }
        report $output
    }
    return [dict create blocks $blocks waves [file join $folder pulses.waves.txt] \
        threshold_v [expr {$threshold_code * [dict get $trips trim_lsb_v]}] codes $codes]
}

# Run the model on a description of a PRBS run and read its peak and margin
proc model_compare {model stream first count decisions threshold taps} {
    global folder python
    set run [file join $folder compare.txt]
    write_text $run [join [list "stream $stream" "first $first" "count $count" "decisions_s $decisions" \
        "aggressor_first 1" "threshold_v $threshold" "taps $taps"] \n]\n
    if {[catch {exec $python -m model.reicoil_model [dict get $model blocks] [dict get $model waves] \
            --compare $run 2>@1} output]} {
        fail "compare: $output"
    }
    foreach name {model_pulse_peak_mv model_sampling_margin_mv} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value($name)]} {
            fail "compare: the model printed no $name\n$output"
        }
        measure::number $value($name) compare
    }
    return [list [expr {1e-3 * $value(model_pulse_peak_mv)}] [expr {1e-3 * $value(model_sampling_margin_mv)}]]
}

# Train the logic on the model's front end
# Training runs the RTL in Icarus around the front-end file from several starting words of the
# training frame, and writes the codes of bit 0 and the worst training time. A training that fails
# prints no train_us, so that its row fails, and leaves the model's other figures standing.
proc train {frontend} {
    global folder
    set codes [file join $folder trained_codes.txt]
    if {![file exists scripts/logic.tcl]} {
        say "training: no training run of the logic (scripts/logic.tcl), so no train_us"
        return {}
    }
    say "training: tclsh scripts/logic.tcl train [file tail $frontend] [file tail $codes]"
    if {[catch {exec tclsh scripts/logic.tcl train $frontend $codes 2>@1} output]} {
        report $output
        say "training: the logic did not train on this front end, so no train_us"
        return {}
    }
    report $output
    if {![file readable $codes] || ![regexp -line {^train_us\s+(\S+)$} [read_text $codes] -> train_us] \
        || ![string is double -strict $train_us] || $train_us <= 0} {
        fail "training: $codes holds no train_us"
    }
    report "train_us = $train_us"
    return $codes
}

# Print the CPU time of a step
set step_cpu 0.0
proc step_done {name} {
    global step_cpu
    set now [cpu_seconds]
    say "cpu: $name took [format %.0f [expr {$now - $step_cpu}]] CPU seconds, [format %.0f $now] in all"
    set step_cpu $now
}

# Run the bench: the model alone, or the model and the transistor lane on bit 0's trained codes
set mode [expr {$argc ? [lindex $argv 0] : "lane"}]
if {$argc > 1 || $mode ni {model lane}} {
    fail "usage: tclsh scripts/lane.tcl model|lane"
}
if {[catch {default_taps $python} taps]} {
    fail "taps: $taps"
}
say "taps: register defaults [lindex $taps 0] and [lindex $taps 1], from the model"

# Lock tx_dll alone, then start every deck that holds the transmitter from its control voltage
if {[catch {dll::lock [file join $folder dll] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd} locked]} {
    fail "tx_dll: $locked"
}
set dll_start [dll::start_lines [list [dict get $locked vctl] [dict get $locked vloop]] $vdd]
step_done "tx_dll's lock"

# Steps 1 and 2 in a folder, with the lines that they printed
proc lane_blocks {work} {
    global folder transcript made_blocks
    set own $folder
    set folder $work
    set transcript {}
    set made_blocks 1

    # Write the decks of step 1 and of the model's block runs, and run them side by side, the longest first
    isolated_deck
    delay_deck
    aperture_deck
    set events [pulse_deck]
    noise_deck
    trip_deck
    set results [run_decks {pulses isolated delay trips aperture noise} trips]
    step_done "step 1's runs and the model's block runs"

    set strobe [strobe_step]
    set model [model_step $strobe $events [dict get $results trips]]
    step_done "training"
    set folder $own
    return [dict create strobe $strobe model $model transcript $transcript]
}

# Make steps 1 and 2 once for the lane and model benches of a run, from everything that they read
set inputs [concat [list channel/channel.spice] $upper \
    {benches/lane.sp benches/offset.sp benches/dll.sp scripts/bench.tcl scripts/measure.tcl scripts/dll_lock.tcl
        scripts/lane.tcl scripts/offset.tcl scripts/logic.tcl} \
    [lsort [glob model/*.py rtl/*.sv tests/logic/*.sv]]]
set settings [list [bench::netlist_lines $env(SIGNOFF_NETLIST)] "vdd $vdd" "temperature $env(SIGNOFF_TEMP)" "taps $taps" \
    "start $dll_start"]
set made_blocks 0
if {[catch {bench::share lane_blocks $inputs $settings {strobe model transcript} lane_blocks} blocks]} {
    fail "steps 1 and 2: $blocks"
}
if {!$made_blocks} {
    puts -nonewline [dict get $blocks transcript]
    flush stdout
}
set strobe [dict get $blocks strobe]
set model [dict get $blocks model]
if {$mode eq "lane"} {
    if {[dict get $model codes] eq {}} {
        fail "lane: the logic gave no trained codes"
    }
    lassign [trained_codes $strobe [dict get $model codes]] strobe trim
    prbs_step $strobe $trim $model
    step_done "step 3"
}
