# Clock-lane testbench
source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] dll_lock.tcl]

namespace eval clock {
    namespace import ::bench::*
    variable ui 625e-12
    variable period 1.25e-9
    variable edge 40e-12
    variable phase200 1e-9
    variable periods 16
    # The TX coil current settles slowly, and the dips grew by 12 mV across a window that started
    # at 7.5 ns, so the window starts at 40 ns.
    variable settle 40e-9
    variable quiet_end 0.9e-9
    variable quiet_limit 1e-3
    variable drift_limit 2e-12
    variable dip_drift_limit 2e-3
    variable serial_order {0 4 2 6 1 5 3 7}
    variable columns {time difference common restored transmit}
    variable trip_columns {time difference restored}
    variable ramp_peak 0.3
    variable ramp_rate 0.5e6
    variable ramp_hold 50e-9
    variable source_resistance 430
}

# Report progress
proc clock::say {message} {
    puts "clock: $message"
    flush stdout
}

proc clock::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# Tie the inputs that leave in even UIs high and the others low, so that the lane sends 1010
proc clock::data_lines {supply} {
    variable serial_order
    if {[lsort -integer $serial_order] ne {0 1 2 3 4 5 6 7}} {
        error "serial order '$serial_order' is not an order of the inputs 0 to 7"
    }
    set lines {}
    for {set input 0} {$input < 8} {incr input} {
        set level [expr {[lsearch $serial_order $input] % 2 == 0 ? $supply : 0}]
        lappend lines "v_toggle$input toggle${input}_source 0 dc $level" "r_toggle$input toggle${input}_source toggle$input 200"
    }
    return [join $lines \n]
}

# Run ngspice in batch mode and refuse a crash, an error or an unfinished run
proc clock::run_ngspice {deck log} {
    return [bench::run_ngspice $deck $log clock_run_complete]
}

# Read the waves that wrdata wrote, one named column a vector
proc clock::read_waves {text columns} {
    set lines [lmap line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set line
    }]
    if {![llength $lines]} {
        error "the wave file is empty"
    }
    set names [lrange [lindex $lines 0] 0 end]
    if {$names ne $columns} {
        error "the wave file has columns '$names', not '$columns'"
    }
    set waves [dict create]
    foreach name $columns {
        dict set waves $name {}
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        incr count
        if {[llength $line] != [llength $columns]} {
            error "wave line $count has [llength $line] fields, not [llength $columns]"
        }
        foreach name $columns value $line {
            dict lappend waves $name [number $value "wave line $count, $name"]
        }
    }
    set times [dict get $waves time]
    if {[llength $times] < 2} {
        error "the wave file holds fewer than two samples"
    }
    set previous {}
    foreach time $times {
        if {$previous ne {} && $time < $previous} {
            error "time goes back from $previous to $time"
        }
        set previous $time
    }
    return $waves
}

# Find where a wave passes a level, with the direction of each passage
# A sample exactly on the level is taken as above it, so a wave that touches the level from
# below and turns back counts twice and one that passes through it counts once.
proc clock::crossings {times values level} {
    if {[llength $times] != [llength $values]} {
        error "crossings: [llength $times] times against [llength $values] values"
    }
    set found {}
    set last_time {}
    foreach time $times value $values {
        set above [expr {$value >= $level}]
        if {$last_time ne {} && $above != $last_above} {
            set fraction [expr {($level - $last_value) / ($value - $last_value)}]
            lappend found [expr {$last_time + $fraction * ($time - $last_time)}] [expr {$above ? 1 : -1}]
        }
        set last_time $time
        set last_value $value
        set last_above $above
    }
    return $found
}

# Place the period boundaries in the middle of the widest gap between the crossings' phases
# within the period, so that no crossing sits near a boundary and jitters across it
proc clock::window_start {found from period count} {
    set phases {}
    set end [expr {$from + $count * $period}]
    foreach {time direction} $found {
        if {$time >= $from && $time < $end} {
            lappend phases [expr {fmod($time - $from, $period)}]
        }
    }
    if {![llength $phases]} {
        error "no crossing after $from"
    }
    set phases [lsort -real $phases]
    set widest [expr {[lindex $phases 0] + $period - [lindex $phases end]}]
    set middle [expr {[lindex $phases end] + $widest / 2.0}]
    foreach low [lrange $phases 0 end-1] high [lrange $phases 1 end] {
        if {$high - $low > $widest} {
            set widest [expr {$high - $low}]
            set middle [expr {($low + $high) / 2.0}]
        }
    }
    return [expr {$from + fmod($middle, $period)}]
}

# Count crossings in each of a number of periods from a start
proc clock::period_counts {found start period count} {
    if {$period <= 0 || $count < 1} {
        error "period_counts: period $period and count $count"
    }
    set counts [lrepeat $count 0]
    foreach {time direction} $found {
        set index [expr {int(floor(($time - $start) / $period))}]
        if {$index >= 0 && $index < $count} {
            lset counts $index [expr {[lindex $counts $index] + 1}]
        }
    }
    return $counts
}

# Measure high time less half the cycle, from each rising edge to the next, in a window
# The cycle between two rising edges must hold exactly one falling edge and last within a
# quarter of the period, or the output toggles wrongly and the duty cycle has no meaning.
proc clock::duty_errors {found from to period} {
    set rises {}
    set falls {}
    foreach {time direction} $found {
        if {$time >= $from && $time <= $to} {
            if {$direction > 0} {
                lappend rises $time
            } else {
                lappend falls $time
            }
        }
    }
    if {[llength $rises] < 2} {
        error "the output has fewer than two rising edges from $from to $to"
    }
    set errors {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set inside [lmap fall $falls {expr {$fall > $rise && $fall < $next ? $fall : [continue]}}]
        if {[llength $inside] != 1} {
            error [format "the output falls %d times between rising edges at %.4f and %.4f ns" \
                [llength $inside] [expr {$rise * 1e9}] [expr {$next * 1e9}]]
        }
        set cycle [expr {$next - $rise}]
        if {abs($cycle - $period) > $period / 4.0} {
            error [format "the output cycle from %.4f ns lasts %.1f ps, not about %.1f ps" \
                [expr {$rise * 1e9}] [expr {$cycle * 1e12}] [expr {$period * 1e12}]]
        }
        lappend errors [expr {[lindex $inside 0] - $rise - $cycle / 2.0}]
    }
    return $errors
}

# Pick the value of largest magnitude, keeping its sign
proc clock::worst {values} {
    if {![llength $values]} {
        error "worst: no values"
    }
    set chosen [number [lindex $values 0] worst]
    foreach value [lrange $values 1 end] {
        if {abs([number $value worst]) > abs($chosen)} {
            set chosen $value
        }
    }
    return $chosen
}

proc clock::mean {values} {
    if {![llength $values]} {
        error "mean: no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Largest excursion from the first sample before a time
proc clock::excursion {times values until} {
    set first {}
    set largest 0.0
    foreach time $times value $values {
        if {$time > $until} {
            break
        }
        if {$first eq {}} {
            set first $value
        }
        set largest [expr {max($largest, abs($value - $first))}]
    }
    if {$first eq {}} {
        error "excursion: no sample before $until"
    }
    return $largest
}

# Interpolate a wave at a time
proc clock::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "value_at: $time lies outside the wave"
    }
    set last_time {}
    foreach sample_time $times value $values {
        if {$sample_time >= $time} {
            if {$last_time eq {} || $sample_time == $last_time} {
                return $value
            }
            return [expr {$last_value + ($value - $last_value) * ($time - $last_time) / ($sample_time - $last_time)}]
        }
        set last_time $sample_time
        set last_value $value
    }
}

# Read the input at the output's two edges of a ramp up and down
# The output must rise exactly once on the way up and fall exactly once on the way down, so a
# comparator that chatters, inverts or sticks fails here instead of giving a trip point.
proc clock::trip_points {times difference restored level} {
    set edges [crossings $times $restored $level]
    set directions [lmap {time direction} $edges {set direction}]
    if {$directions ne {1 -1}} {
        error "the output crosses [format %.3g $level] V with directions '$directions' on the ramp, not one rise and one fall"
    }
    set rise [value_at $times $difference [lindex $edges 0]]
    set fall [value_at $times $difference [lindex $edges 2]]
    return [list $rise $fall]
}

# Take the trip point nearer zero, counted positive on its own side
proc clock::hysteresis {rise fall} {
    return [expr {min($rise, -$fall)}]
}

# Split a wave into the half periods of its fundamental
# The fundamental is fitted over whole periods from a start, and each half period runs between
# two of its zero crossings. Each element is start, end and sign. A dip can pass half the peak
# of a wave whose third harmonic is the larger, so the peaks cannot mark the half periods.
proc clock::half_periods {times values from period count} {
    set pi [expr {acos(-1)}]
    set omega [expr {2 * $pi / $period}]
    set to [expr {$from + $count * $period}]
    set sine 0.0
    set cosine 0.0
    set last_time {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        set angle [expr {$omega * ($time - $from)}]
        if {$last_time ne {}} {
            set step [expr {$time - $last_time}]
            set sine [expr {$sine + $step * ($value * sin($angle) + $last_value * sin($last_angle)) / 2.0}]
            set cosine [expr {$cosine + $step * ($value * cos($angle) + $last_value * cos($last_angle)) / 2.0}]
        }
        set last_time $time
        set last_value $value
        set last_angle $angle
    }
    set sine [expr {2.0 * $sine / ($to - $from)}]
    set cosine [expr {2.0 * $cosine / ($to - $from)}]
    if {hypot($sine, $cosine) <= 1e-6} {
        error [format "the input has no fundamental from %.3f to %.3f ns" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    set phase [expr {atan2($cosine, $sine)}]
    set halves {}
    for {set index 0} {$index <= 2 * $count + 1} {incr index} {
        set start [expr {$from + ($index * $pi - $phase) / $omega}]
        if {$start >= $from && $start < $to} {
            lappend halves [list $start [expr {$start + $period / 2.0}] [expr {$index % 2 == 0 ? 1 : -1}]]
        }
    }
    return $halves
}

# Measure how far the dips between main lobes pass zero
# The main lobe of each half period is the input's largest excursion on the fundamental's side.
# From one main lobe to the next the input must cross zero once. Every earlier crossing opens
# or closes a dip, and a dip's excursion is how far it passes zero. A stretch that crosses
# once has no dip and gives 0.
proc clock::dips {times values halves} {
    set mains {}
    foreach half $halves {
        lassign $half start end sign
        set best {}
        foreach time $times value $values {
            if {$time >= $start && $time < $end && ($best eq {} || $sign * $value > $largest)} {
                set best $time
                set largest [expr {$sign * $value}]
            }
        }
        if {$best eq {} || $largest <= 0} {
            error [format "the half period from %.3f ns has no main lobe" [expr {$start * 1e9}]]
        }
        lappend mains $best $sign
    }
    set excursions {}
    foreach {from sign} [lrange $mains 0 end-2] {to next} [lrange $mains 2 end] {
        set stretch_times {}
        set stretch_values {}
        foreach time $times value $values {
            if {$time >= $from && $time <= $to} {
                lappend stretch_times $time
                lappend stretch_values $value
            }
        }
        set found [crossings $stretch_times $stretch_values 0.0]
        set excursion 0.0
        if {[llength $found] >= 6} {
            set first [lindex $found 0]
            set last [lindex $found end-3]
            foreach time $stretch_times value $stretch_values {
                if {$time > $first && $time < $last} {
                    set excursion [expr {max($excursion, -$sign * $value)}]
                }
            }
        }
        lappend excursions $excursion
    }
    return $excursions
}

# Build the deck that ramps rx_hyst's input up and down about a common mode
proc clock::trip_deck {header netlist common waves_path} {
    variable ramp_peak
    variable ramp_rate
    variable ramp_hold
    variable source_resistance
    set ramp [expr {2.0 * $ramp_peak / $ramp_rate}]
    set top [expr {$ramp_hold + $ramp}]
    set down [expr {$top + $ramp_hold}]
    set stop [expr {$down + $ramp + $ramp_hold}]
    set corners {}
    foreach {time level} [list 0 -1 $ramp_hold -1 $top 1 $down 1 [expr {$down + $ramp}] -1 $stop -1] {
        lappend corners [format %.6g $time] [format %.6g [expr {$common + $level * $ramp_peak / 2.0}]] \
            [format %.6g [expr {$common - $level * $ramp_peak / 2.0}]]
    }
    set positive [join [lmap {time p n} $corners {list $time $p}]]
    set negative [join [lmap {time p n} $corners {list $time $n}]]
    return [join [list \
        "Reicoil rx_hyst trip points" \
        "" \
        "* Kit models at the corner and leaf cells" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "" \
        "* Supplies and the RX die bias" \
        "vrx vdd_rx 0 {vdd}" \
        "vlines vdd_lines 0 {vdd}" \
        "xrx_bias rx_spare ibias_rx rx_clock_spare vdd_rx 0 bias_gen" \
        "" \
        "* Differential ramp up and down about the preamp's output common mode" \
        "vramp_p ramp_p 0 pwl($positive)" \
        "vramp_n ramp_n 0 pwl($negative)" \
        "rramp_p ramp_p restore_p $source_resistance  \$ about the preamp's output resistance" \
        "rramp_n ramp_n restore_n $source_resistance" \
        "cw_restore_p restore_p 0 20f  \$ 100 um to the rx_hyst input" \
        "cw_restore_n restore_n 0 20f  \$ 100 um to the rx_hyst input" \
        "" \
        "* Clock restore and its load" \
        "xrestore restore_p restore_n strobe ibias_rx vdd_rx 0 rx_hyst" \
        "cw_strobe strobe 0 200f  \$ 1 mm of met3 at 0.2 fF/um" \
        "xlines strobe vdd_lines vdd_lines vdd_lines vdd_lines vdd_lines vdd_lines vdd_lines vdd_lines" \
        "+ lines_a lines_b vdd_lines 0 rx_delay m=8" \
        "cw_lines_a lines_a 0 160f  \$ 100 um to two StrongARMs in each of eight bits" \
        "cw_lines_b lines_b 0 160f  \$ 100 um to two StrongARMs in each of eight bits" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set numdgt=10" \
        "save v(restore_p) v(restore_n) v(strobe)" \
        "tran 1n [format %.6g $stop] 0 1n" \
        "let difference = v(restore_p) - v(restore_n)" \
        "let restored = v(strobe)" \
        "wrdata $waves_path difference restored" \
        "echo clock_run_complete" \
        ".endc" \
        "" \
        ".end" ""] \n]
}

proc clock::main {} {
    variable ui
    variable period
    variable edge
    variable phase200
    variable periods
    variable settle
    variable quiet_end
    variable quiet_limit
    variable drift_limit
    variable dip_drift_limit
    variable columns
    variable trip_columns

    set root [pwd]
    set folder [environment_value SIGNOFF_DIR]
    set header [environment_value SIGNOFF_HEADER]
    set netlist [environment_value SIGNOFF_NETLIST]
    set supply [number [environment_value SIGNOFF_VDD] SIGNOFF_VDD]
    set corner [environment_value SIGNOFF_CORNER]
    say "corner $corner at $supply V"

    # Check the cells and upper levels before simulating
    set cells [bench::require_cells $netlist {tx_mux2 tx_pulse tx_bridge tx_dll bias_gen rx_bias rx_preamp rx_hyst rx_delay}]
    if {![regexp -nocase {\n\.subckt rx_delay\s.*?\n\.ends} $cells body]} {
        error "no rx_delay body in $netlist"
    }
    if {[regexp -nocase {sky130_fd_pr__res_} $body]} {
        error "rx_delay holds a resistor, which the kit's fixed-width models do not multiply by m=8"
    }
    set upper {}
    foreach path [list [file join $root netlist tx_lane_clock.spice] [file join $root channel channel.spice]] {
        read_text $path
        lappend upper ".include \"$path\""
    }
    set template [read_text [file join $root benches clock.sp]]
    file mkdir $folder

    # Lock tx_dll alone, then start the whole deck from its control voltage
    set locked [dll::lock [file join $folder dll] $header $netlist $supply]
    set start [dll::start_lines [list [dict get $locked vctl] [dict get $locked vloop]] $supply]

    # Run from the operating point through the settling time, the window and its alignment
    # A largest step of 10 ps keeps the duty error within 0.3 ps of a run at 5 ps. At 20 ps it
    # scatters by 1.5 ps from cycle to cycle.
    set stop [expr {$settle + ($periods + 3) * $period}]
    set waves_path [file join $folder clock.waves.txt]
    file delete $waves_path
    set control [join [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set numdgt=10" \
        "save v(restore_p) v(restore_n) v(strobe) i(l.xlink.l_die_tx)" \
        "tran 2p [format %.6g $stop] 0 10p" \
        "let difference = v(restore_p) - v(restore_n)" \
        "let common = (v(restore_p) + v(restore_n)) / 2" \
        "let restored = v(strobe)" \
        "let transmit = i(l.xlink.l_die_tx)" \
        "wrdata $waves_path difference common restored transmit" \
        "echo clock_run_complete" .endc] \n]
    set parameters [join [list \
        ".param ui=$ui edge=$edge" \
        ".param phase200=$phase200 phase400=[expr {$phase200 + 2 * $ui}] phase800=[expr {$phase200 + $ui}]"] \n]
    set deck [file join $folder clock.sp]
    write_text $deck [fill_template $template [dict create HEADER $header NETLIST $netlist \
        UPPER [join $upper \n] PARAMETERS $parameters START $start DATA [data_lines $supply] CONTROL $control]]
    say [format "running %.1f ns from the operating point, 1010 at 1.6 Gb/s" [expr {$stop * 1e9}]]
    run_ngspice $deck [file join $folder clock.log]
    say [format "simulated, %.1f CPU seconds" [cpu_seconds]]

    # Read the waves and check the quiet start
    set waves [read_waves [read_text $waves_path] $columns]
    set times [dict get $waves time]
    if {[lindex $times end] < $stop * 0.999} {
        error "the waves end at [lindex $times end] s, before $stop s"
    }
    set difference [dict get $waves difference]
    set quiet [excursion $times $difference $quiet_end]
    say [format "input moves %.3f mV before the first clock edge" [expr {$quiet * 1e3}]]
    if {$quiet > $quiet_limit} {
        error [format "the input moves %.3f mV before the first clock edge, so the run starts away from its operating point" \
            [expr {$quiet * 1e3}]]
    }
    set transmit [dict get $waves transmit]
    say [format "TX coil current from %.2f to %.2f mA" \
        [expr {[tcl::mathfunc::min {*}$transmit] * 1e3}] [expr {[tcl::mathfunc::max {*}$transmit] * 1e3}]]

    # Count output transitions per period after the settling time
    set edges [crossings $times [dict get $waves restored] [expr {$supply / 2.0}]]
    set start [window_start $edges $settle $period $periods]
    set end [expr {$start + $periods * $period}]
    if {$end + 1.5 * $period > [lindex $times end]} {
        error "the window and its last cycle end after the run"
    }
    say [format "window %.3f to %.3f ns, %d periods" [expr {$start * 1e9}] [expr {$end * 1e9}] $periods]
    set counts [period_counts $edges $start $period $periods]
    say "output transitions per period: $counts"
    set found [crossings $times $difference 0.0]
    say "input zero crossings per period: [period_counts $found $start $period $periods]"

    # Find the input's dips between main lobes
    set halves [half_periods $times $difference $start $period $periods]
    set excursions [dips $times $difference $halves]
    say "dip past zero between main lobes, mV: [lmap value $excursions {format %.1f [expr {$value * 1e3}]}]"
    set early [mean [lrange $excursions 0 7]]
    set late [mean [lrange $excursions end-7 end]]
    if {abs($late - $early) > $dip_drift_limit} {
        error [format "the dips move from %.2f to %.2f mV across the window, so the run has not settled" \
            [expr {$early * 1e3}] [expr {$late * 1e3}]]
    }
    set dip [tcl::mathfunc::max {*}$excursions]
    set peaks [lmap value $difference time $times {expr {$time >= $start && $time <= $end ? abs($value) : [continue]}}]
    set commons [lmap value [dict get $waves common] time $times {expr {$time >= $start && $time <= $end ? $value : [continue]}}]
    set common [mean $commons]
    say [format "input peak %.1f mV about %.1f mV of common mode" [expr {[tcl::mathfunc::max {*}$peaks] * 1e3}] [expr {$common * 1e3}]]

    # Ramp rx_hyst alone through both trip points at the same common mode
    set trip_path [file join $folder trip.waves.txt]
    file delete $trip_path
    set trip [file join $folder trip.sp]
    write_text $trip [trip_deck $header $netlist $common $trip_path]
    say [format "ramping rx_hyst's input about %.1f mV" [expr {$common * 1e3}]]
    run_ngspice $trip [file join $folder trip.log]
    set ramp [read_waves [read_text $trip_path] $trip_columns]
    lassign [trip_points [dict get $ramp time] [dict get $ramp difference] [dict get $ramp restored] [expr {$supply / 2.0}]] rise fall
    say [format "trip points %+.2f mV rising and %+.2f mV falling, offset %+.2f mV" \
        [expr {$rise * 1e3}] [expr {$fall * 1e3}] [expr {($rise + $fall) * 500.0}]]
    set threshold [hysteresis $rise $fall]

    # Report the judged figures ahead of the duty cycle, which needs a clean output
    puts "transitions = [tcl::mathfunc::max {*}$counts]"
    puts [format "hysteresis_mv = %.2f" [expr {$threshold * 1e3}]]
    puts [format "dip_mv = %.2f" [expr {$dip * 1e3}]]
    puts [format "dip_margin_mv = %.2f" [expr {($threshold - $dip) * 1e3}]]

    # Measure the duty cycle of the restored clock in every cycle that starts in the window
    set errors [duty_errors $edges $start [expr {$end + 1.5 * $period}] $period]
    if {[llength $errors] < $periods} {
        error "only [llength $errors] output cycles in the window"
    }
    say "duty error per cycle, ps: [lmap value $errors {format %.2f [expr {$value * 1e12}]}]"

    # Compare the first and last word to show that the run has settled
    set early [mean [lrange $errors 0 3]]
    set late [mean [lrange $errors end-3 end]]
    say [format "duty error %.2f ps in the first word and %.2f ps in the last" [expr {$early * 1e12}] [expr {$late * 1e12}]]
    if {abs($late - $early) > $drift_limit} {
        error [format "the duty error moves %.2f ps across the window, so the run has not settled" \
            [expr {($late - $early) * 1e12}]]
    }
    set signed [worst $errors]
    say [format "worst duty error %+.2f ps" [expr {$signed * 1e12}]]
    puts [format "duty_error_ps = %.3f" [expr {abs($signed) * 1e12}]]
    say [format "done, %.1f CPU seconds" [cpu_seconds]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch clock::main message]} {
        puts stderr "clock: $message"
        exit 1
    }
}
