# Pulse testbench
source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval pulse {
    namespace import ::bench::*
    variable ui 625e-12
    variable edge 40e-12
    variable phase800 1e-9
    variable columns {time coil bridge shaper source_p low_p source_n low_n}
    variable cells {tx_mux2 tx_pulse tx_bridge bias_gen rx_bias}

    # Plan values, against which the worse of the two signs is picked
    variable plan_rise 250e-12
    variable plan_fall 450e-12
    variable plan_peak 22e-3
    variable plan_charge 7.6e-12
}

# Report progress
proc pulse::say {message} {
    puts "pulse: $message"
    flush stdout
}

# Build the serial stream from named sections, each a list of bits
# Returns the stream and, for each section, its name and its first and last bit.
proc pulse::stream {sections} {
    set bits {}
    set spans {}
    foreach {name section} $sections {
        foreach bit $section {
            if {$bit ni {0 1}} {
                error "stream: bit '$bit' of section $name is not 0 or 1"
            }
        }
        if {![llength $section]} {
            error "stream: section $name is empty"
        }
        lappend spans $name [list [llength $bits] [expr {[llength $bits] + [llength $section] - 1}]]
        lappend bits {*}$section
    }
    return [list $bits $spans]
}

# List the edges of a stream from a first to a last bit, as {bit sign}
proc pulse::edges {bits first last} {
    set found {}
    for {set n [expr {max($first, 1)}]} {$n <= $last} {incr n} {
        set change [expr {[lindex $bits $n] - [lindex $bits $n-1]}]
        if {$change} {
            lappend found [list $n $change]
        }
    }
    return $found
}

# Nominal time at which bit n leaves the serialiser, the 50 % point of its clock edge
proc pulse::launch {n} {
    variable ui
    variable edge
    variable phase800
    return [expr {$phase800 + $n * $ui + $edge / 2}]
}

# Data sources of the serialiser stage for a stream
# Bits 2k and 2k+1 go to d0 and d1 of clock period k, which samples them on its rising edge. Both
# change in the middle of the low phase before it, a quarter period from either clock edge.
proc pulse::data_lines {bits supply} {
    variable ui
    variable edge
    variable phase800
    set lines {}
    foreach input {0 1} {
        set level 0
        set points {0 0}
        for {set k 0} {2 * $k + $input < [llength $bits]} {incr k} {
            set bit [lindex $bits [expr {2 * $k + $input}]]
            if {$bit != $level} {
                set change [expr {$phase800 + (2 * $k - 0.5) * $ui}]
                if {$change <= 0} {
                    error "data_lines: bit [expr {2 * $k + $input}] would change d$input before the run starts"
                }
                lappend points [format %.6g $change] [format %.6g [expr {$level * $supply}]] \
                    [format %.6g [expr {$change + $edge}]] [format %.6g [expr {$bit * $supply}]]
                set level $bit
            }
        }
        lappend lines "v_d$input d${input}_source 0 pwl([join $points { }])" "r_d$input d${input}_source d$input 200"
    }
    return [join $lines \n]
}

# Run ngspice in batch mode and refuse a crash, an error or an unfinished run
proc pulse::run_ngspice {deck log} {
    return [bench::run_ngspice $deck $log pulse_run_complete]
}

# Read the waves that wrdata wrote and refuse a file that is short, garbled or not finite
proc pulse::read_waves {path} {
    variable columns
    set text [read_text $path]
    if {[regexp -nocase {[-+]?\m(nan|inf)\M} $text value]} {
        error "read_waves: $path holds '$value'"
    }
    set table [measure::read_columns $path]
    if {[dict keys $table] ne $columns} {
        error "read_waves: $path has columns '[dict keys $table]', not '$columns'"
    }
    set previous {}
    foreach time [dict get $table time] {
        if {$previous ne {} && $time <= $previous} {
            error "read_waves: time goes back from $previous to $time in $path"
        }
        set previous $time
    }
    return $table
}

# Cut the samples of a window out of a wave, with the samples either side of it
proc pulse::window {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error [format "window: %.4f to %.4f ns is not inside the run" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    set first [lsearch -sorted -real -bisect $times $from]
    set last [lsearch -sorted -real -bisect $times $to]
    if {[lindex $times $last] < $to} {
        incr last
    }
    if {$last - $first < 2} {
        error [format "window: fewer than three samples from %.4f to %.4f ns" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# Share of a raised-cosine edge's duration between two fractions of its height
proc pulse::edge_share {low high} {
    set pi [expr {acos(-1)}]
    return [expr {(acos(1 - 2 * $high) - acos(1 - 2 * $low)) / $pi}]
}

# Measure one current pulse of a given sign inside a window
# The current is multiplied by the sign, so a pulse of the expected sign is positive, and the
# pulse is the lobe around the largest value. Rise and fall are the 10 to 90 % times of its
# leading and trailing edges divided by the 10 to 90 % share of a raised-cosine edge (0.590),
# so that a raised-cosine pulse reads its own edge durations. Length is the time between the
# 5 % points. Charge is the area of the lobe between the zero crossings either side of the
# peak. dI/dt is the largest slope over 10 ps within the lobe.
proc pulse::shape {times current sign from to} {
    if {$sign ni {1 -1}} {
        error "shape: sign '$sign' is not 1 or -1"
    }
    lassign [window $times $current $from $to] times values
    set values [lmap value $values {expr {$sign * $value}}]

    # Find the peak
    set peak [lindex $values 0]
    set peak_time [lindex $times 0]
    foreach time $times value $values {
        if {$value > $peak} {
            set peak $value
            set peak_time $time
        }
    }
    if {$peak <= 0} {
        error [format "shape: no pulse of sign %+d from %.4f to %.4f ns" $sign [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }

    # Find each level's last rising crossing before the peak and first falling one after it
    foreach level {0 0.05 0.1 0.9} {
        set before [lmap time [measure::crossings $times $values [expr {$level * $peak}] rise] {
            expr {$time < $peak_time ? $time : [continue]}
        }]
        set after [lmap time [measure::crossings $times $values [expr {$level * $peak}] fall] {
            expr {$time > $peak_time ? $time : [continue]}
        }]
        if {$level == 0} {
            set lobe_start [expr {[llength $before] ? [lindex $before end] : [lindex $times 0]}]
            set lobe_end [expr {[llength $after] ? [lindex $after 0] : [lindex $times end]}]
            continue
        }
        if {![llength $before] || ![llength $after]} {
            error [format "shape: the pulse at %.4f ns does not pass %g %% of its peak on both sides within the window" \
                [expr {$peak_time * 1e9}] [expr {$level * 100}]]
        }
        set leading($level) [lindex $before end]
        set trailing($level) [lindex $after 0]
    }
    set share [edge_share 0.1 0.9]
    set rise [expr {($leading(0.9) - $leading(0.1)) / $share}]
    set fall [expr {($trailing(0.1) - $trailing(0.9)) / $share}]
    set length [expr {$trailing(0.05) - $leading(0.05)}]
    set charge [measure::integral $times $values $lobe_start $lobe_end]

    # Take the slope over 10 ps on a 2 ps grid through the lobe
    set span 5e-12
    set start [expr {max($lobe_start, [lindex $times 0] + $span)}]
    set stop [expr {min($lobe_end, [lindex $times end] - $span)}]
    set early {}
    set late {}
    for {set instant $start} {$instant <= $stop} {set instant [expr {$instant + 2e-12}]} {
        lappend early [expr {$instant - $span}]
        lappend late [expr {$instant + $span}]
    }
    set didt 0.0
    foreach low [measure::sample $times $values $early] high [measure::sample $times $values $late] {
        set didt [expr {max($didt, abs($high - $low) / (2 * $span))}]
    }

    return [dict create peak $peak peak_time $peak_time rise $rise fall $fall length $length charge $charge \
        didt $didt start $leading(0.05) end $trailing(0.05)]
}

# Pick the value farthest from a target, the first of equals
proc pulse::farthest {values target} {
    if {![llength $values]} {
        error "farthest: no values"
    }
    measure::number $target farthest
    set chosen [measure::number [lindex $values 0] farthest]
    foreach value [lrange $values 1 end] {
        if {abs([measure::number $value farthest] - $target) > abs($chosen - $target)} {
            set chosen $value
        }
    }
    return $chosen
}

# Charge that flows through two devices in series at once
# At each instant the flow from the first into the second is at most the smaller of their two
# currents, and none while either conducts backwards.
proc pulse::overlap {times first second from to} {
    if {[llength $first] != [llength $times] || [llength $second] != [llength $times]} {
        error "overlap: [llength $times] times against [llength $first] and [llength $second] values"
    }
    set common [lmap a $first b $second {expr {max(0.0, min($a, $b))}}]
    return [measure::integral $times $common $from $to]
}

proc pulse::main {} {
    variable ui
    variable edge
    variable phase800
    variable columns
    variable cells
    variable plan_rise
    variable plan_fall
    variable plan_peak
    variable plan_charge

    set root [pwd]
    set folder [environment_value SIGNOFF_DIR]
    set header [environment_value SIGNOFF_HEADER]
    set netlist [environment_value SIGNOFF_NETLIST]
    set supply [measure::number [environment_value SIGNOFF_VDD] SIGNOFF_VDD]
    set corner [environment_value SIGNOFF_CORNER]
    say "corner $corner at $supply V"

    # Check the cells before simulating
    set text [read_text $netlist]
    foreach cell $cells {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
            error "no subcircuit $cell in $netlist"
        }
    }
    set channel [file join $root channel channel.spice]
    read_text $channel
    set template [read_text [file join $root benches pulse.sp]]
    file mkdir $folder

    # Lay out the stream: an isolated edge of each sign, then 1010 and 0110
    # The lead flushes the level that the serialiser's latches take at the operating point.
    lassign [stream [list \
        lead [lrepeat 6 0] \
        isolated_rise [lrepeat 8 1] \
        isolated_fall [lrepeat 8 0] \
        toggle [concat {*}[lrepeat 4 {1 0}]] \
        gap [lrepeat 8 0] \
        pairs [concat {*}[lrepeat 4 {0 1 1 0}]] \
        tail [lrepeat 8 0]]] bits spans
    set stop [launch [llength $bits]]

    # Probe the output devices of the bridge
    # The kit's [id] counts every unit of m and is positive out of a pfet's drain and into an
    # nfet's drain, so each sum is the current from vdd into a coil end and each low side the
    # current from a coil end to ground.
    set bridge_devices {}
    foreach leg {p n} {
        set sources {}
        foreach segment {1 2 3 4} {
            set name "@m.xbridge.xmsource_$leg$segment.msky130_fd_pr__pfet_01v8\[id\]"
            lappend bridge_devices $name
            lappend sources $name
        }
        set source_sum($leg) [join $sources { + }]
        set low_side($leg) "@m.xbridge.xmlow_$leg.msky130_fd_pr__nfet_01v8_lvt\[id\]"
        lappend bridge_devices $low_side($leg)
    }

    # Write the deck, run it and read the waves
    set waves_path [file join $folder pulse.waves.txt]
    file delete $waves_path
    set control [join [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "option klu" \
        "save i(vcoil) i(vbridge) i(vshaper) [join $bridge_devices { }]" \
        "tran 2p [format %.6g $stop] 0 10p" \
        "let coil = i(vcoil)" \
        "let bridge = -i(vbridge)" \
        "let shaper = -i(vshaper)" \
        "let source_p = $source_sum(p)" \
        "let low_p = $low_side(p)" \
        "let source_n = $source_sum(n)" \
        "let low_n = $low_side(n)" \
        "linearize [join [lrange $columns 1 end] { }]" \
        "wrdata $waves_path [join [lrange $columns 1 end] { }]" \
        "echo pulse_run_complete" .endc] \n]
    set parameters [join [list \
        ".param ui=$ui edge=$edge phase800=$phase800"] \n]
    set deck [file join $folder pulse.sp]
    write_text $deck [fill_template $template [dict create HEADER $header NETLIST $netlist \
        UPPER ".include \"$channel\"" PARAMETERS $parameters STIMULUS [data_lines $bits $supply] CONTROL $control]]
    say [format "running %.1f ns from the operating point, %d UI at 1.6 Gb/s" [expr {$stop * 1e9}] [llength $bits]]
    run_ngspice $deck [file join $folder pulse.log]
    say [format "simulated, %.1f CPU seconds" [cpu_seconds]]
    set table [read_waves $waves_path]
    set times [dict get $table time]
    if {[lindex $times end] < $stop * 0.999} {
        error "the waves end at [lindex $times end] s, before $stop s"
    }
    set coil [dict get $table coil]

    # Measure the isolated pulse of each sign, each in the 8 UI after its edge
    set shapes {}
    foreach name {isolated_rise isolated_fall} {
        lassign [dict get $spans $name] first last
        lassign [lindex [edges $bits $first $first] 0] bit sign
        set from [launch $bit]
        set shape [shape $times $coil $sign $from [expr {$from + 8 * $ui}]]
        dict set shape sign $sign
        dict set shape latency [expr {[dict get $shape peak_time] - $from}]
        lappend shapes $shape
        say [format "%s: peak %.2f mA %.0f ps after the launch and %.0f ps after its 5 %% point, rise %.1f ps,\
            fall %.1f ps, length %.1f ps, charge %.3f pC, dI/dt %.1f mA/ns" \
            [expr {$sign > 0 ? "positive pulse" : "negative pulse"}] \
            [expr {[dict get $shape peak] * 1e3}] [expr {[dict get $shape latency] * 1e12}] \
            [expr {([dict get $shape peak_time] - [dict get $shape start]) * 1e12}] \
            [expr {[dict get $shape rise] * 1e12}] [expr {[dict get $shape fall] * 1e12}] \
            [expr {[dict get $shape length] * 1e12}] [expr {[dict get $shape charge] * 1e12}] \
            [expr {[dict get $shape didt] * 1e-6}]]
    }
    set latency [expr {([dict get [lindex $shapes 0] latency] + [dict get [lindex $shapes 1] latency]) / 2}]
    set isolated_peak [tcl::mathfunc::min {*}[lmap shape $shapes {dict get $shape peak}]]

    # Charge of the output stage and the supplies for each isolated edge and each pattern
    # The crowbar charge is what flows from vdd through a leg's sources straight into the same
    # leg's low-side device, summed over both legs and given per edge, from the first edge of a
    # section to 8 UI after its last. It is the supply charge that bypasses the coil through an
    # overlap in either leg. The predrivers' switching charge never passes both devices of a leg,
    # so it is not counted.
    set figures {}
    foreach name {isolated_rise isolated_fall toggle pairs} {
        lassign [dict get $spans $name] first last
        set found [edges $bits $first $last]
        set count [llength $found]
        if {!$count} {
            error "section $name holds no edge"
        }
        set from [launch [lindex $found 0 0]]
        set to [expr {[launch [lindex $found end 0]] + 8 * $ui}]
        set crowbar 0.0
        set largest 0.0
        foreach leg {p n} {
            set sources [dict get $table source_$leg]
            set low [dict get $table low_$leg]
            set crowbar [expr {$crowbar + [overlap $times $sources $low $from $to]}]
            lassign [window $times [lmap a $sources b $low {expr {min($a, $b)}}] $from $to] -> common
            set largest [expr {max($largest, [tcl::mathfunc::max {*}$common])}]
        }
        set crowbar [expr {$crowbar / $count}]
        set bridge [expr {[measure::integral $times [dict get $table bridge] $from $to] / $count}]
        set shaper [expr {[measure::integral $times [dict get $table shaper] $from $to] / $count}]
        set through [expr {[measure::integral $times [lmap value $coil {expr {abs($value)}}] $from $to] / $count}]

        # Check that every edge of a pattern gave a pulse of its sign
        if {$count > 1} {
            set expected [lmap pair $found {
                list [expr {[launch [lindex $pair 0]] + $latency}] [lindex $pair 1]
            }]
            set peaks [lmap peak [measure::first_lobe_peaks $times $coil $expected [expr {$ui / 2}]] {lindex $peak 0}]
            set smallest [measure::smallest $peaks]
            if {$smallest < 0.5 * $isolated_peak} {
                error [format "%s: an edge gave a peak of %.2f mA, under half the isolated peak" $name [expr {$smallest * 1e3}]]
            }
            say [format "%s: %d edges, smallest peak %.2f mA" $name $count [expr {$smallest * 1e3}]]
        }
        say [format "%s: per edge %.3f pC from the bridge supply, %.3f pC from the shaper supply,\
            %.3f pC through the coil and %.2f fC crowbar, at most %.3f mA through both devices of a leg" $name \
            [expr {$bridge * 1e12}] [expr {$shaper * 1e12}] [expr {$through * 1e12}] [expr {$crowbar * 1e15}] \
            [expr {$largest * 1e3}]]
        dict set figures $name $crowbar
    }

    # Print the worse sign of each figure
    # The received first lobe follows dI/dt, so the smaller slope is the worse.
    set pick {}
    foreach {key target} [list rise $plan_rise fall $plan_fall peak $plan_peak charge $plan_charge length 0] {
        dict set pick $key [farthest [lmap shape $shapes {dict get $shape $key}] $target]
    }
    dict set pick didt [measure::smallest [lmap shape $shapes {dict get $shape didt}]]
    puts [format "rise_ps = %.1f" [expr {[dict get $pick rise] * 1e12}]]
    puts [format "fall_ps = %.1f" [expr {[dict get $pick fall] * 1e12}]]
    puts [format "length_ps = %.1f" [expr {[dict get $pick length] * 1e12}]]
    puts [format "peak_ma = %.3f" [expr {[dict get $pick peak] * 1e3}]]
    puts [format "charge_pc = %.3f" [expr {[dict get $pick charge] * 1e12}]]
    puts [format "crowbar_1010_fc = %.2f" [expr {[dict get $figures toggle] * 1e15}]]
    puts [format "crowbar_0110_fc = %.2f" [expr {[dict get $figures pairs] * 1e15}]]
    puts [format "didt_peak_ma_per_ns = %.1f" [expr {[dict get $pick didt] * 1e-6}]]
    say [format "done, %.1f CPU seconds" [cpu_seconds]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch pulse::main message]} {
        puts stderr "pulse: $message"
        exit 1
    }
}
