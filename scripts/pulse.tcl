# Pulse testbench
source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] dll_lock.tcl]

namespace eval pulse {
    namespace import ::bench::*
    variable ui 625e-12
    variable edge 40e-12
    variable phase800 1e-9
    variable columns {time coil bridge shaper source_p low_p source_n low_n sample}
    variable cells {tx_mux2 tx_pulse tx_bridge tx_dll bias_gen rx_bias rx_preamp}

    # Tap codes of the runs, {sign size} each
    # Sign 0 pushes the tap the way its edge went, sign 1 the other way, and one size step is 1.3 % of
    # the main current. The taps-on run takes the register defaults from the model, and each tap run
    # sends one tap at +15 with the other at 0.
    variable taps_off {tap1 {0 0} tap2 {0 0}}
    variable taps_tap1 {tap1 {0 15} tap2 {0 0}}
    variable taps_tap2 {tap1 {0 0} tap2 {0 15}}

    # Rise and fall of the coil current at tt with the taps off, positive and negative pulse, from the
    # pulse bench at tt with the shaper set by tx_dll and the 310-device bridge
    variable typical_rise {388.4e-12 398.8e-12}
    variable typical_fall {472.7e-12 477.8e-12}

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
proc pulse::data_lines {bits supply {prefix ""}} {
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
        lappend lines "v_${prefix}d$input ${prefix}d${input}_source 0 pwl([join $points { }])" \
            "r_${prefix}d$input ${prefix}d${input}_source ${prefix}d$input 200"
    }
    return [join $lines \n]
}

# Delay a stream by a number of bits, zeros coming first
proc pulse::late {bits count} {
    if {![string is integer -strict $count] || $count < 0} {
        error "late: bad delay '$count'"
    }
    if {$count == 0} {
        return $bits
    }
    return [concat [lrepeat $count 0] [lrange $bits 0 end-$count]]
}

# Static sources for the tap code pins of the bridge
proc pulse::tap_lines {taps supply} {
    set lines {}
    foreach group {tap1 tap2} {
        if {![dict exists $taps $group]} {
            error "tap_lines: no code for $group"
        }
        lassign [dict get $taps $group] sign size
        if {$sign ni {0 1}} {
            error "tap_lines: $group sign '$sign' is not 0 or 1"
        }
        if {![string is integer -strict $size] || $size < 0 || $size > 15} {
            error "tap_lines: $group size '$size' is not 0 to 15"
        }
        lappend lines [format "v_%s_s %s_s 0 dc %g" $group $group [expr {$sign * $supply}]]
        foreach bit {3 2 1 0} {
            lappend lines [format "v_%s_%d %s_%d 0 dc %g" $group $bit $group $bit [expr {(($size >> $bit) & 1) * $supply}]]
        }
    }
    return [join $lines \n]
}

# Tap codes {sign size} of a pair of signed codes from -15 to 15
proc pulse::tap_codes {codes} {
    if {[llength $codes] != 2} {
        error "tap_codes: '$codes' is not two codes"
    }
    set taps {}
    foreach group {tap1 tap2} code $codes {
        if {![string is integer -strict $code] || $code < -15 || $code > 15} {
            error "tap_codes: $group code '$code' is not -15 to 15"
        }
        dict set taps $group [list [expr {$code < 0}] [expr {abs($code)}]]
    }
    return $taps
}

# Signed tap weight in size steps, positive where the tap goes the way of its edge
proc pulse::tap_weight {tap} {
    lassign $tap sign size
    return [expr {$sign ? -$size : $size}]
}

# Find the first-lobe peak of the received pulse of one edge
# The first lobe is the first stretch of the signed wave, within 4 UI of the launch, that stays above
# half of the largest value there, and its peak is the largest value of that stretch. A later lobe
# of the package loop's ringing can be higher, and the strobe never samples it.
proc pulse::received_peak {times values sign launch} {
    variable ui
    if {$sign ni {1 -1}} {
        error "received_peak: sign '$sign' is not 1 or -1"
    }
    lassign [window $times $values $launch [expr {$launch + 4 * $ui}]] inside_times inside_values
    set signed [lmap value $inside_values {expr {$sign * $value}}]
    set largest [tcl::mathfunc::max {*}$signed]
    if {$largest <= 0} {
        error [format "received_peak: no lobe of sign %+d within 4 UI of %.4f ns" $sign [expr {$launch * 1e9}]]
    }
    set peak {}
    foreach time $inside_times value $signed {
        if {$value >= $largest / 2} {
            if {$peak eq {} || $value > [lindex $peak 0]} {
                set peak [list $value $time]
            }
        } elseif {$peak ne {}} {
            break
        }
    }
    return $peak
}

# Time at which a signed wave first rises through a level within a span
proc pulse::rising_crossing {times values sign level from to} {
    lassign [window $times $values $from $to] inside_times inside_values
    set signed [lmap value $inside_values {expr {$sign * $value}}]
    set found [measure::crossings $inside_times $signed $level rise]
    if {![llength $found]} {
        error [format "rising_crossing: the wave of sign %+d does not rise through %.4g from %.4f to %.4f ns" \
            $sign $level [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    return [lindex $found 0]
}

# Delay of a pulse's half-level crossing against its expected time, searched within half a UI of it
# Gives "merged" where the signed wave stands at or above the level from half a UI early and never
# rises through it in the window, so that the lobe before it runs into this pulse's lobe.
proc pulse::history_delay {times values sign level expected} {
    variable ui
    if {$sign ni {1 -1}} {
        error "history_delay: sign '$sign' is not 1 or -1"
    }
    measure::number $level history_delay
    if {$level <= 0} {
        error "history_delay: level '$level' is not positive"
    }
    set start [expr {$expected - $ui / 2}]
    if {[catch {rising_crossing $times $values $sign $level $start [expr {$expected + $ui / 2}]} crossing]} {
        if {$sign * [lindex [measure::sample $times $values [list $start]] 0] >= $level} {
            return merged
        }
        error $crossing
    }
    return [expr {$crossing - $expected}]
}

# Count the kit devices under a subcircuit, through every level of instances
# Each netlist text may hold several subcircuits. Elements that are not kit devices, such as the
# estimated wire loads, are not counted. An instance of a subcircuit that no text defines fails.
proc pulse::device_count {texts top} {
    set bodies {}
    foreach text $texts {
        set name {}
        foreach line [split [string map [list "\n+" " "] $text] \n] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> found]} {
                set name [string tolower $found]
                dict set bodies $name {}
            } elseif {[regexp -nocase {^\.ends} $line]} {
                set name {}
            } elseif {$name ne {} && [string match -nocase x* $line]} {
                regsub -all {'[^']*'} $line {} line
                dict lappend bodies $name $line
            }
        }
    }
    return [count_under $bodies [string tolower $top] {}]
}

proc pulse::count_under {bodies name path} {
    if {![dict exists $bodies $name]} {
        error "device_count: no subcircuit $name[expr {[llength $path] ? " under [join $path /]" : ""}]"
    }
    if {$name in $path} {
        error "device_count: $name holds itself"
    }
    set count 0
    foreach line [dict get $bodies $name] {
        set model [lindex [lmap field [lrange $line 1 end] {expr {[string match *=* $field] ? [continue] : $field}}] end]
        set model [string tolower $model]
        if {[string match sky130_fd_pr__* $model]} {
            incr count
        } else {
            incr count [count_under $bodies $model [concat $path $name]]
        }
    }
    return $count
}

# Cursors of a received pulse at whole UI after its peak, in % of the peak and signed like it
proc pulse::cursors {times values sign peak peak_time count} {
    variable ui
    measure::number $peak cursors
    if {$peak <= 0} {
        error "cursors: peak '$peak' is not positive"
    }
    set instants {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend instants [expr {$peak_time + $k * $ui}]
    }
    return [lmap value [measure::sample $times $values $instants] {
        expr {100.0 * $sign * $value / $peak}
    }]
}

# Sum of the cursors' magnitudes, the most that they can add to a UI that holds
proc pulse::hold_isi {cursors} {
    if {![llength $cursors]} {
        error "hold_isi: no cursors"
    }
    set total 0.0
    foreach cursor $cursors {
        set total [expr {$total + abs([measure::number $cursor hold_isi])}]
    }
    return $total
}

# Read the waves that wrdata wrote and refuse a file that is short, garbled or not finite
proc pulse::read_waves {path} {
    variable columns
    return [measure::read_waves $path $columns]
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
# Largest deviation in % of each value from its own typical value, keeping its sign
proc pulse::deviation_pct {values typicals} {
    if {![llength $values] || [llength $values] != [llength $typicals]} {
        error "deviation_pct: [llength $values] values against [llength $typicals] typical values"
    }
    set chosen {}
    foreach value $values typical $typicals {
        measure::number $value deviation_pct
        if {[measure::number $typical deviation_pct] <= 0} {
            error "deviation_pct: typical value $typical is not positive"
        }
        set deviation [expr {100.0 * ($value / $typical - 1)}]
        if {$chosen eq {} || abs($deviation) > abs($chosen)} {
            set chosen $deviation
        }
    }
    return $chosen
}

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

# Tap states that need a run of their own: taps on at the same codes as taps off make the same deck
proc pulse::states_to_run {taps supply} {
    variable taps_off
    if {[tap_lines $taps $supply] eq [tap_lines $taps_off $supply]} {
        return on
    }
    return {off on}
}

# Write a deck for each tap state, run them two at a time and read their waves
# Each state is {name taps end}. Each runs in its own ngspice session from its own operating point. In
# one session the second operating point started from the first run's end and once settled the
# preamplifier into another state, which cut the received pulse to a quarter. A caller whose taps on
# hold the codes of taps off leaves the off state out, and the on run then serves as both.
proc pulse::simulate {states template header netlist channel bits supply folder} {
    variable ui
    variable edge
    variable phase800
    variable columns

    # Probe the output devices of the main bridge
    # The kit's [id] counts every unit of m and is positive out of a pfet's drain and into an
    # nfet's drain, so each sum is the current from vdd into a coil end and each low side the
    # current from a coil end to ground.
    set bridge_devices {}
    foreach leg {p n} {
        set sources {}
        foreach segment {1 2 3 4} {
            set device "@m.xbridge.xmsource_$leg$segment.msky130_fd_pr__pfet_01v8\[id\]"
            lappend bridge_devices $device
            lappend sources $device
        }
        set source_sum($leg) [join $sources { + }]
        set low_side($leg) "@m.xbridge.xmlow_$leg.msky130_fd_pr__nfet_01v8_lvt\[id\]"
        lappend bridge_devices $low_side($leg)
    }

    set parameters ".param ui=$ui edge=$edge phase800=$phase800"
    set stimulus [join [list [data_lines $bits $supply] [data_lines [late $bits 1] $supply late1_] \
        [data_lines [late $bits 2] $supply late2_]] \n]
    set runs {}
    foreach state $states {
        lassign $state name code end
        set path [file join $folder pulse_$name.waves.txt]
        file delete $path
        set control [join [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
            "option numdgt=10" "option klu" \
            "save i(vcoil) i(vbridge) i(vshaper) v(sample_p) v(sample_n) [join $bridge_devices { }]" \
            "tran 2p [format %.6g $end] 0 10p" \
            "let coil = i(vcoil)" \
            "let bridge = -i(vbridge)" \
            "let shaper = -i(vshaper)" \
            "let source_p = $source_sum(p)" \
            "let low_p = $low_side(p)" \
            "let source_n = $source_sum(n)" \
            "let low_n = $low_side(n)" \
            "let sample = v(sample_p) - v(sample_n)" \
            "linearize [join [lrange $columns 1 end] { }]" \
            "wrdata $path [join [lrange $columns 1 end] { }]" \
            "echo pulse_run_complete" .endc] \n]
        set deck [file join $folder pulse_$name.sp]
        write_text $deck [fill_template $template [dict create HEADER $header NETLIST $netlist \
            UPPER ".include \"$channel\"" PARAMETERS $parameters TAPS [tap_lines $code $supply] \
            STIMULUS $stimulus CONTROL $control]]
        lappend runs [list $deck [file join $folder pulse_$name.log] pulse_run_complete]
        say [format "taps %s (tap1 %+d, tap2 %+d steps): running %.1f ns from the operating point" $name \
            [tap_weight [dict get $code tap1]] [tap_weight [dict get $code tap2]] [expr {$end * 1e9}]]
    }

    # Run the states two at a time
    for {set first 0} {$first < [llength $runs]} {incr first 2} {
        bench::run_side_by_side [lrange $runs $first [expr {$first + 1}]]
    }
    say [format "all states simulated, %.1f CPU seconds so far" [cpu_seconds]]
    set tables {}
    foreach state $states {
        lassign $state name code end
        set table [read_waves [file join $folder pulse_$name.waves.txt]]
        if {[lindex [dict get $table time] end] < $end * 0.999} {
            error "the $name waves end at [lindex [dict get $table time] end] s, before $end s"
        }
        dict set tables $name $table
    }
    if {![dict exists $tables off]} {
        dict set tables off [dict get $tables on]
    }
    return $tables
}

# States of the tap run: the main windows open, then each tap's first windows open at every code
# and at code -15. Each state is {name windows sign code}.
proc pulse::tap_states {} {
    set states [list [list main {p1 p2 p3 p4} 0 0]]
    foreach group {tap1 tap2} {
        set windows [lmap k {1 2 3 4} {format %s_p%d $group $k}]
        for {set code 0} {$code <= 15} {incr code} {
            lappend states [list ${group}_$code $windows 0 $code]
        }
        lappend states [list ${group}_-15 $windows 1 15]
    }
    return $states
}

# Deck of the tap run: the bridge alone, its windows held open by static sources, into a 5 ohm coil
# Each state is an operating point. The current through the coil at the main state is the main
# pulse's plateau, and each tap state gives that tap's plateau at one code.
proc pulse::tap_deck {header netlist supply path} {
    set inputs {p1 p2 p3 p4 n1 n2 n3 n4}
    foreach group {tap1 tap2} {
        lappend inputs {*}[lmap k {1 2 3 4} {format %s_p%d $group $k}] {*}[lmap k {1 2 3 4} {format %s_n%d $group $k}] \
            ${group}_s ${group}_3 ${group}_2 ${group}_1 ${group}_0
    }
    set lines [list "pulse tap steps" ".include \"$header\"" ".include \"$netlist\"" \
        "vsupply vdd 0 $supply" "xbias ibias_tx bias_spare bias_clock_spare vdd 0 bias_gen" \
        "xbridge [join $inputs { }] ibias_tx coil_p coil_n vdd 0 tx_bridge" \
        "rcoil coil_p coil_sense 5" "vcoil coil_sense coil_n 0"]
    foreach input $inputs {
        lappend lines "v_$input $input 0 0"
    }
    lappend lines .control "set num_threads=1" "option numdgt=10"
    foreach state [tap_states] {
        lassign $state name windows sign code
        foreach input $inputs {
            set level 0
            if {$input in $windows} {
                set level $supply
            } elseif {[regexp {^(tap[12])_([0-3s])$} $input -> group bit] && [string match ${group}_* $name]} {
                set level [expr {$bit eq "s" ? $sign * $supply : (($code >> $bit) & 1) * $supply}]
            }
            lappend lines "alter v_$input = $level"
        }
        lappend lines op "let coil = i(vcoil)" "echo tap_state $name \$&coil"
    }
    lappend lines "echo pulse_run_complete" .endc .end
    write_text $path [join $lines \n]
}

# Read the coil current of each state from the tap run's log
proc pulse::tap_currents {log} {
    set currents {}
    foreach line [split $log \n] {
        if {[regexp {^tap_state\s+(\S+)\s+(\S+)\s*$} $line -> name value]} {
            dict set currents $name [measure::number [string trimright $value ,] "tap state $name"]
        }
    }
    foreach state [tap_states] {
        if {![dict exists $currents [lindex $state 0]]} {
            error "tap_currents: no current for state [lindex $state 0]"
        }
    }
    return $currents
}

# Steps of one tap against the model's step, which is the code-15 current over 15
# Gives the step in % of the main current, the largest error of a step in steps, and the error of
# code -15 against code 15 in % of code 15. A positive code pushes the way the main pulse does.
proc pulse::tap_steps {currents group} {
    set main [dict get $currents main]
    if {$main <= 0} {
        error "tap_steps: the main current [format %.4g $main] A does not flow from coil_p to coil_n"
    }
    set full [dict get $currents ${group}_15]
    if {$full <= 0} {
        error "tap_steps: $group at code 15 gives [format %.4g $full] A, not a push the main pulse's way"
    }
    set step [expr {$full / 15.0}]
    set worst 0.0
    set steps {}
    for {set code 1} {$code <= 15} {incr code} {
        set change [expr {([dict get $currents ${group}_$code] - [dict get $currents ${group}_[expr {$code - 1}]]) / $step}]
        lappend steps $change
        if {abs($change - 1) > abs($worst)} {
            set worst [expr {$change - 1}]
        }
    }
    set sign_error [expr {100.0 * ([dict get $currents ${group}_-15] + $full) / $full}]
    return [dict create lsb_pct [expr {100.0 * $step / $main}] dnl $worst steps $steps sign_error_pct $sign_error]
}

# Change that a tap run makes to a received pulse at its peak and 1 to 3 UI after it
# Both waves are sampled at the same instants, and each change is in % of the peak and signed like
# the pulse, so a tap that pushes the way of its edge gives a positive change at its own UI.
proc pulse::tap_effect {base_times base_values tap_times tap_values sign peak peak_time} {
    variable ui
    measure::number $peak tap_effect
    if {$peak <= 0} {
        error "tap_effect: peak '$peak' is not positive"
    }
    if {$sign ni {1 -1}} {
        error "tap_effect: sign '$sign' is not 1 or -1"
    }
    set instants [lmap k {0 1 2 3} {expr {$peak_time + $k * $ui}}]
    return [lmap before [measure::sample $base_times $base_values $instants] \
        after [measure::sample $tap_times $tap_values $instants] {
        expr {100.0 * $sign * ($after - $before) / $peak}
    }]
}

# Measure the received isolated pulses of a run: peak, peak time and cursors of each sign
proc pulse::received {name table bits spans} {
    variable ui
    set times [dict get $table time]
    set sample [dict get $table sample]
    set found {}
    foreach section {isolated_rise isolated_fall} {
        lassign [dict get $spans $section] first last
        lassign [lindex [edges $bits $first $first] 0] bit sign
        set launch [launch $bit]
        lassign [received_peak $times $sample $sign $launch] peak peak_time
        set cursors [cursors $times $sample $sign $peak $peak_time 3]
        say [format "taps %s, %s edge: received peak %.1f mV %.0f ps after the launch, cursors %s %%" $name \
            [expr {$sign > 0 ? "rising" : "falling"}] [expr {$peak * 1e3}] [expr {($peak_time - $launch) * 1e12}] \
            [join [lmap cursor $cursors {format %+.1f $cursor}] { }]]
        lappend found [dict create sign $sign peak $peak latency [expr {$peak_time - $launch}] cursors $cursors]
    }
    return $found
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
    variable taps_off
    variable taps_tap1
    variable taps_tap2
    variable typical_rise
    variable typical_fall

    set root [pwd]
    set folder [environment_value SIGNOFF_DIR]
    set header [environment_value SIGNOFF_HEADER]
    set netlist [environment_value SIGNOFF_NETLIST]
    set supply [measure::number [environment_value SIGNOFF_VDD] SIGNOFF_VDD]
    set corner [environment_value SIGNOFF_CORNER]
    say "corner $corner at $supply V"

    # Check the cells before simulating, and count the transmit lanes' devices
    set cell_text [bench::require_cells $netlist $cells]
    set texts [list $cell_text [read_text [file join $root netlist tx_lane.spice]] \
        [read_text [file join $root netlist tx_lane_clock.spice]]]
    set counts {}
    foreach top {tx_bridge tx_pulse tx_lane tx_lane_clock} {
        dict set counts $top [device_count $texts $top]
    }
    say "devices: [join [lmap {top count} $counts {format "%s %d" $top $count}] {, }]"
    set channel [file join $root channel channel.spice]
    read_text $channel
    set template [read_text [file join $root benches pulse.sp]]
    file mkdir $folder

    # Take the taps-on codes from the register defaults, which the model holds
    set python [file join $root build venv bin python]
    if {![file executable $python]} {
        error "no Python environment at build/venv (make venv)"
    }
    set defaults [bench::default_taps $python]
    set taps_on [tap_codes $defaults]
    say "taps: register defaults [lindex $defaults 0] and [lindex $defaults 1], from the model"

    # Lock tx_dll alone, then start the whole deck from its control voltage
    set locked [dll::lock [file join $folder dll] $header $netlist $supply]
    set start [dll::start_lines [list [dict get $locked vctl] [dict get $locked vloop]] $supply]
    set template [string map [list @START@ $start] $template]

    # Lay out the stream: an isolated edge of each sign, then 010, 1010, 0110 and the histories
    # The lead flushes the level that the serialiser's latches take at the operating point. Each
    # isolated edge has 6 UI to itself, so its third cursor lies before the next edge's pulse. The
    # histories hold the four-bit histories 11101, 01101 and 10010, whose edges one UI after an
    # opposite edge gave the smallest peaks of a PRBS7 run on this bench's deck.
    lassign [stream [list \
        lead [lrepeat 4 0] \
        isolated_rise [lrepeat 6 1] \
        isolated_fall [lrepeat 6 0] \
        single [concat 1 [lrepeat 7 0]] \
        toggle [concat {*}[lrepeat 3 {1 0}]] \
        gap [lrepeat 6 0] \
        pairs [concat {*}[lrepeat 3 {0 1 1 0}]] \
        settle [lrepeat 6 0] \
        histories {1 1 1 0 1 1 0 1 1 0 0 1 0} \
        tail [lrepeat 6 0]]] bits spans
    set stop [launch [llength $bits]]
    set stop_off [launch [lindex [dict get $spans single] 0]]

    # Run the taps off and on, then each tap alone at +15 over the isolated edges
    set states [list [list on $taps_on $stop] [list tap1 $taps_tap1 $stop_off] [list tap2 $taps_tap2 $stop_off]]
    if {[states_to_run $taps_on $supply] ne "on"} {
        set states [linsert $states 0 [list off $taps_off $stop_off]]
    }
    set tables [simulate $states $template $header $netlist $channel $bits $supply $folder]
    set off [dict get $tables off]
    set on [dict get $tables on]
    set times [dict get $off time]
    set coil [dict get $off coil]

    # Measure the isolated coil current pulse of each sign with the taps off, each in the 6 UI after its edge
    set shapes {}
    foreach name {isolated_rise isolated_fall} {
        lassign [dict get $spans $name] first last
        lassign [lindex [edges $bits $first $first] 0] bit sign
        set from [launch $bit]
        set shape [shape $times $coil $sign $from [expr {$from + 6 * $ui}]]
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
    # The isolated edges are taken from the taps-off run and the patterns from the taps-on run.
    # The crowbar charge is what flows from vdd through a leg's main sources straight into the same
    # leg's low-side device, summed over both legs and given per edge, from the first edge of a
    # section to 6 UI after its last. It is the supply charge that bypasses the coil through an
    # overlap in either leg. The predrivers' switching charge never passes both devices of a leg,
    # so it is not counted, and neither is a tap's push into the end that the main pulse holds low,
    # which flows through that end's low side by design.
    set figures {}
    set supplies {}
    foreach name {isolated_rise isolated_fall toggle pairs} {
        set state [expr {[string match isolated_* $name] ? "off" : "on"}]
        set table [set $state]
        set section_times [dict get $table time]
        set section_coil [dict get $table coil]
        lassign [dict get $spans $name] first last
        set found [edges $bits $first $last]
        set count [llength $found]
        if {!$count} {
            error "section $name holds no edge"
        }
        set from [launch [lindex $found 0 0]]
        set to [expr {[launch [lindex $found end 0]] + 6 * $ui}]
        set crowbar 0.0
        set largest 0.0
        foreach leg {p n} {
            set sources [dict get $table source_$leg]
            set low [dict get $table low_$leg]
            set crowbar [expr {$crowbar + [overlap $section_times $sources $low $from $to]}]
            lassign [window $section_times [lmap a $sources b $low {expr {min($a, $b)}}] $from $to] -> common
            set largest [expr {max($largest, [tcl::mathfunc::max {*}$common])}]
        }
        set crowbar [expr {$crowbar / $count}]
        set bridge [expr {[measure::integral $section_times [dict get $table bridge] $from $to] / $count}]
        set shaper [expr {[measure::integral $section_times [dict get $table shaper] $from $to] / $count}]
        set through [expr {[measure::integral $section_times [lmap value $section_coil {expr {abs($value)}}] $from $to] / $count}]

        # Check that every edge of a pattern gave a pulse of its sign
        if {$count > 1} {
            set expected [lmap pair $found {
                list [expr {[launch [lindex $pair 0]] + $latency}] [lindex $pair 1]
            }]
            set peaks [lmap peak [measure::first_lobe_peaks $section_times $section_coil $expected [expr {$ui / 2}]] {lindex $peak 0}]
            set smallest [measure::smallest $peaks]
            if {$smallest < 0.5 * $isolated_peak} {
                error [format "%s: an edge gave a peak of %.2f mA, under half the isolated peak" $name [expr {$smallest * 1e3}]]
            }
            say [format "%s: %d edges, smallest coil current peak %.2f mA" $name $count [expr {$smallest * 1e3}]]
        }
        say [format "%s, taps %s: per edge %.3f pC from the bridge supply, %.3f pC from the shaper supply,\
            %.3f pC through the coil and %.2f fC crowbar, at most %.3f mA through both devices of a leg" $name $state \
            [expr {$bridge * 1e12}] [expr {$shaper * 1e12}] [expr {$through * 1e12}] \
            [expr {$crowbar * 1e15}] [expr {$largest * 1e3}]]
        dict set figures $name $crowbar
        dict set supplies $name [expr {$bridge + $shaper}]
    }

    # Measure the received pulses with the taps off and on
    # The taps move the received peak by a few percent. A larger change means that the receiver
    # settled into another operating point in one of the runs, and nothing measured on it is valid.
    set received_off [received off $off $bits $spans]
    set received_on [received on $on $bits $spans]
    foreach one_off $received_off one_on $received_on {
        set ratio [expr {[dict get $one_on peak] / [dict get $one_off peak]}]
        if {$ratio < 0.67 || $ratio > 1.5} {
            error [format "the received peak moved by a factor of %.2f between the taps-off and taps-on runs" $ratio]
        }
    }

    # Measure each tap's pulse against the taps-off run, at the isolated peaks and 1 to 3 UI later
    set effects {}
    foreach group {tap1 tap2} {
        set table [dict get $tables $group]
        foreach one $received_off section {isolated_rise isolated_fall} {
            lassign [dict get $spans $section] first
            lassign [lindex [edges $bits $first $first] 0] bit sign
            set launch [launch $bit]
            set change [tap_effect $times [dict get $off sample] [dict get $table time] [dict get $table sample] \
                $sign [dict get $one peak] [expr {$launch + [dict get $one latency]}]]
            dict lappend effects $group $change
            say [format "%s at +15, %s edge: received change %s %% of the peak at the peak and 1 to 3 UI after it" \
                $group [expr {$sign > 0 ? "rising" : "falling"}] [join [lmap value $change {format %+.1f $value}] { }]]
        }
    }

    # Find the smallest received peak of 010, 1010 and 0110 with the taps on
    # Each edge's peak is searched within half a UI of where the isolated pulse of its sign peaked.
    set on_times [dict get $on time]
    set on_sample [dict get $on sample]
    set pattern_peaks {}
    set history_peaks {}
    foreach name {single toggle pairs histories} {
        lassign [dict get $spans $name] first last
        set expected [lmap pair [edges $bits $first $last] {
            lassign $pair bit sign
            set isolated [lindex $received_on [expr {$sign > 0 ? 0 : 1}]]
            list [expr {[launch $bit] + [dict get $isolated latency]}] $sign
        }]
        set peaks [lmap peak [measure::first_lobe_peaks $on_times $on_sample $expected [expr {$ui / 2}]] {lindex $peak 0}]
        say [format "taps on, %s: received peaks %s mV" $name [join [lmap peak $peaks {format %.1f [expr {$peak * 1e3}]}] { }]]
        if {$name eq "histories"} {
            lappend history_peaks {*}$peaks
        } else {
            lappend pattern_peaks {*}$peaks
        }
    }

    # Delay each pulse that follows an opposite pulse one UI earlier, against the isolated pulse
    # The time of a pulse is where its signed received wave first rises through half the isolated
    # peak of its sign, in the taps-on run, searched within half a UI of the isolated pulse's time so
    # that the lobes of earlier pulses are not taken for it. Where the wave stands above that level
    # from half a UI early and never rises through it, the earlier pulse's lobe of the same sign runs
    # into this pulse's lobe, and the pulse is counted as merged rather than timed.
    set typical {}
    foreach section {isolated_rise isolated_fall} one $received_on {
        lassign [dict get $spans $section] first
        lassign [lindex [edges $bits $first $first] 0] bit sign
        set from [launch $bit]
        set level [expr {[dict get $one peak] / 2}]
        dict set typical $sign [list $level [expr {[rising_crossing $on_times $on_sample $sign $level $from [expr {$from + 3 * $ui}]] - $from}]]
    }
    set delays {}
    set merged 0
    foreach name {single toggle pairs} {
        lassign [dict get $spans $name] first last
        set previous {0 0}
        foreach pair [edges $bits $first $last] {
            lassign $pair bit sign
            if {[lindex $previous 0] == $bit - 1 && [lindex $previous 1] == -$sign} {
                lassign [dict get $typical $sign] level latency
                set from [expr {[launch $bit] + $latency}]
                set delay [history_delay $on_times $on_sample $sign $level $from]
                if {$delay eq "merged"} {
                    incr merged
                } else {
                    lappend delays $delay
                }
            }
            set previous $pair
        }
    }
    # Leave the delay figure out where every pulse merged, so that its row fails and the others stand
    if {[llength $delays]} {
        say "pulses one UI after an opposite pulse: [join [lmap delay $delays {format %+.1f [expr {$delay * 1e12}]}] { }] ps\
            against the isolated pulse, $merged merged with the lobe before it"
    } else {
        say "every pulse one UI after an opposite pulse merged with the lobe before it, so none can be timed\
            and history_delay_ps is not given"
    }

    # Run the bridge alone at every tap code
    set tap_path [file join $folder taps.sp]
    tap_deck $header $netlist $supply $tap_path
    set currents [tap_currents [bench::run_ngspice $tap_path [file join $folder taps.log] pulse_run_complete]]
    set steps {}
    foreach group {tap1 tap2} {
        dict set steps $group [tap_steps $currents $group]
        say [format "%s: step %.2f %% of the main %.2f mA, steps from code 1 to 15 of %s model steps, code -15 off by %+.1f %%" \
            $group [dict get $steps $group lsb_pct] [expr {[dict get $currents main] * 1e3}] \
            [join [lmap step [dict get $steps $group steps] {format %.2f $step}] { }] [dict get $steps $group sign_error_pct]]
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
    puts [format "rise_vs_tt_pct = %.1f" [deviation_pct [lmap shape $shapes {dict get $shape rise}] $typical_rise]]
    puts [format "fall_vs_tt_pct = %.1f" [deviation_pct [lmap shape $shapes {dict get $shape fall}] $typical_fall]]
    puts [format "length_ps = %.1f" [expr {[dict get $pick length] * 1e12}]]
    puts [format "peak_ma = %.3f" [expr {[dict get $pick peak] * 1e3}]]
    puts [format "charge_pc = %.3f" [expr {[dict get $pick charge] * 1e12}]]
    puts [format "crowbar_1010_fc = %.2f" [expr {[dict get $figures toggle] * 1e15}]]
    puts [format "crowbar_0110_fc = %.2f" [expr {[dict get $figures pairs] * 1e15}]]
    puts [format "didt_peak_ma_per_ns = %.1f" [expr {[dict get $pick didt] * 1e-6}]]
    foreach state {off on} {
        set measured [set received_$state]
        foreach k {1 2 3} {
            puts [format "cursor%d_%s_pct = %.2f" $k $state [farthest [lmap one $measured {lindex [dict get $one cursors] $k-1}] 0]]
        }
    }
    puts [format "isi_hold_pct = %.2f" [tcl::mathfunc::max {*}[lmap one $received_on {hold_isi [dict get $one cursors]}]]]
    puts [format "peak_mv = %.2f" [expr {1e3 * [measure::smallest [lmap one $received_on {dict get $one peak}]]}]]
    puts [format "min_peak_mv = %.2f" [expr {1e3 * [measure::smallest $pattern_peaks]}]]
    puts [format "history_min_peak_mv = %.2f" [expr {1e3 * [measure::smallest $history_peaks]}]]
    puts [format "supply_charge_1010_pc = %.3f" [expr {[dict get $supplies toggle] * 1e12}]]
    if {[llength $delays]} {
        puts [format "history_delay_ps = %.1f" [expr {[farthest $delays 0] * 1e12}]]
    }
    foreach group {tap1 tap2} late {1 2} {
        set changes [dict get $effects $group]
        puts [format "%s_main_change_pct = %.2f" $group [farthest [lmap change $changes {lindex $change 0}] 0]]
        puts [format "%s_late_step_pct = %.3f" $group \
            [measure::smallest [lmap change $changes {expr {[lindex $change $late] / 15.0}}]]]
    }
    foreach group {tap1 tap2} {
        puts [format "%s_step_pct = %.3f" $group [dict get $steps $group lsb_pct]]
        puts [format "%s_step_error = %.3f" $group [dict get $steps $group dnl]]
        puts [format "%s_sign_error_pct = %.2f" $group [dict get $steps $group sign_error_pct]]
    }
    foreach top {tx_bridge tx_lane tx_lane_clock} {
        puts [format "%s_devices = %d" $top [dict get $counts $top]]
    }
    say [format "done, %.1f CPU seconds" [cpu_seconds]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch pulse::main message]} {
        puts stderr "pulse: $message"
        exit 1
    }
}
