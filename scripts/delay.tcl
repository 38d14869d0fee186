# Strobe delay line bench
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval delay {
    namespace import ::bench::*
    variable period 1.25e-9
    variable low 1.71
    variable high 1.89
    variable cold -40
    variable hot 125
}

proc delay::number {value what} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# Read the supply and temperature of one corner from the locked limits file
proc delay::corner_conditions {text corner} {
    set found {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" "\x01"} $text] "\x01"] 1 end] {
        set block [lindex [split [regsub -all {\n\[} $block "\x02"] "\x02"] 0]
        if {![regexp -line {^\s*name\s*=\s*"([^"]*)"} $block -> name] || $name ne $corner} {
            continue
        }
        if {[dict size $found]} {
            error "corner $corner is defined twice"
        }
        foreach key {vdd temp} {
            if {![regexp -line "^\\s*$key\\s*=\\s*(\\S+)\\s*$" $block -> value]} {
                error "corner $corner has no $key"
            }
            dict set found $key [number $value "corner $corner $key"]
        }
    }
    if {![dict size $found]} {
        error "no corner named $corner"
    }
    return $found
}

# Turn a corner's model header into the typical one, failing on any line it cannot place
proc delay::typical_header {text supply temperature} {
    set rules {
        {parameters_fet_[a-z]+\.spice} parameters_fet_tt.spice
        {parameters_res_[a-z]+\.spice} parameters_res_nom.spice
        {parameters_cap_[a-z]+\.spice} parameters_cap_nom.spice
        {corners/[a-z]+\.spice} corners/tt.spice
        {corners/[a-z]+/} corners/tt/
        {res_[a-z]+__cap_[a-z]+} res_typical__cap_typical
    }
    foreach {pattern replacement} $rules {
        set count [regsub -all $pattern $text $replacement text]
        if {$count == 0} {
            error "the header has no line matching $pattern"
        }
    }
    foreach {pattern replacement} [list {^\.temp\s+\S+\s*$} ".temp $temperature" \
            {^\.param\s+vdd\s*=\s*\S+\s*$} ".param vdd=$supply"] {
        if {[regsub -all -line $pattern $text $replacement text] != 1} {
            error "the header must hold exactly one line matching $pattern"
        }
    }
    return $text
}

# Write the code bits of the control variable code onto the code sources
proc delay::code_lines {supply value} {
    set lines {}
    lappend lines "  let rest = $value"
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "  let level = (rest - 2 * floor(rest / 2)) * $supply"
        lappend lines "  alter vcode$bit dc = \$&level"
        lappend lines "  let rest = floor(rest / 2)"
    }
    return $lines
}

# Start the clock with one long pulse, so that every edge after it is counted in order
proc delay::settled_source {supply} {
    variable period
    set points [list 0 0 0.1n 0 0.15n $supply 6.1n $supply 6.15n 0]
    set start 12.1e-9
    for {set cycle 0} {$cycle < 8} {incr cycle} {
        set rise [expr {$start + $cycle * $period}]
        foreach {offset level} [list 0 0 50e-12 $supply 625e-12 $supply 675e-12 0] {
            lappend points [format %.6g [expr {$rise + $offset}]] $level
        }
    }
    return "pwl([join $points])"
}

proc delay::periodic_source {supply} {
    variable period
    return "pulse(0 $supply 0.1n 50p 50p 575p [format %.6g $period])"
}

# Measure whole delays at a few codes, from the start with the long pulse, and the line's supply
# energy a UI over the last four clock periods
proc delay::settled_control {tag supply codes} {
    variable period
    set half [expr {$supply / 2.0}]
    set from [format %.6g [expr {12.1e-9 + 4 * $period}]]
    set to [format %.6g [expr {12.1e-9 + 8 * $period}]]
    set lines [list "foreach code $codes"]
    lappend lines {*}[code_lines $supply {$code}]
    lappend lines "  tran 10p 26n"
    lappend lines "  let launch = -1" "  let arrive = -1"
    lappend lines "  meas tran launch when v(in)=$half rise=5"
    lappend lines "  meas tran arrive when v(out)=$half rise=5"
    lappend lines "  let delay_ps = (arrive - launch) * 1e12"
    lappend lines "  let launch_ns = launch * 1e9"
    lappend lines "  echo \"delay $tag \$code \$&launch_ns \$&delay_ps\""
    lappend lines "  let charge = 1"
    lappend lines "  meas tran charge integ i(vsupply) from=$from to=$to"
    lappend lines "  let energy_pj = -charge * $supply / 8 * 1e12"
    lappend lines "  echo \"energy $tag \$code \$&energy_pj\""
    lappend lines "end"
    return [join $lines \n]
}

# Read the supply energy a UI in picojoules that a deck echoes for one code under one tag
proc delay::parse_energy {text tag code} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "energy *" $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "garbled energy line: $line"
        }
        lassign $line -> name number value
        if {$name ne $tag || $number ne $code} {
            continue
        }
        if {$found ne {}} {
            error "the energy of code $code is reported twice"
        }
        set found [number $value "energy of code $code"]
        if {$found <= 0} {
            error "the line drew no energy at code $code"
        }
    }
    if {$found eq {}} {
        error "no energy for code $code under $tag"
    }
    return $found
}

# Set the temperature, the supply and the clock's swing of a line deck
proc delay::condition_lines {supply temperature} {
    variable period
    set high [format %.6g [expr {$period / 2 - 50e-12}]]
    return [list "option temp=$temperature" "alter vsupply dc=$supply" \
        "alter @vclock\[pulse\] = \[ 0 $supply 0.1n 50p 50p $high [format %.6g $period] \]"]
}

# Measure one short run a code, each output edge looked for around an estimate of its delay. Three
# periods of warm-up let the floating plates of the units that are off find their swing. With pairs
# set, the run also measures pair B's strobe, out_n rising after the falling input edge.
proc delay::window_control {tag supply estimates {pairs 0}} {
    variable period
    set half [expr {$supply / 2.0}]
    set lines {}
    dict for {code estimate} $estimates {
        set seconds [expr {$estimate * 1e-12}]
        set stop [expr {3 * $period + 0.15e-9 + $seconds + 0.6e-9 + ($pairs ? $period / 2 : 0)}]
        lappend lines {*}[code_lines $supply $code]
        lappend lines "tran 10p [format %.6g $stop]"
        set edges [list delay rise out]
        if {$pairs} {
            lappend edges delay_b fall out_n
        }
        foreach {kind edge output} $edges {
            lappend lines "let launch = -1" "let arrive = -1"
            lappend lines "meas tran launch when v(in)=$half $edge=4"
            lappend lines "let window = launch + [format %.6g [expr {$seconds - $period / 2}]]"
            lappend lines "meas tran arrive when v($output)=$half rise=1 td=\$&window"
            lappend lines "let delay_ps = (arrive - launch) * 1e12"
            lappend lines "let launch_ns = launch * 1e9"
            lappend lines "echo \"$kind $tag $code \$&launch_ns \$&delay_ps\""
        }
        lappend lines "destroy all"
    }
    return [join $lines \n]
}

# Run ngspice in batch mode and refuse a crash, an error or a failed measure
proc delay::run_ngspice {deck log} {
    set status [catch {exec ngspice -b $deck 2>@1} output]
    write_text $log $output
    if {$status} {
        error "ngspice failed on $deck, see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|\merror:|aborted|timestep too small|no such command|undefined parameter|unable to open|measure.*failed} $line]} {
            error "ngspice reported \"[string trim $line]\", see $log"
        }
    }
    return $output
}

# Read the delay lines that a deck echoes under one tag, one a code, in picoseconds. The kind delay
# holds pair A's strobe and delay_b pair B's.
proc delay::parse_delays {text tag expected {kind delay}} {
    set delays {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "$kind *" $line]} {
            continue
        }
        if {[llength $line] != 5} {
            error "garbled $kind line: $line"
        }
        lassign $line -> name code launch value
        if {$name ne $tag} {
            continue
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 255} {
            error "bad code in delay line: $line"
        }
        number $launch "launch time of code $code"
        number $value "delay of code $code"
        if {$launch <= 0} {
            error "the input edge of code $code was not found"
        }
        if {$value <= 0} {
            error "the output edge of code $code was not found"
        }
        if {[dict exists $delays $code]} {
            error "code $code is reported twice"
        }
        dict set delays $code $value
    }
    foreach code $expected {
        if {![dict exists $delays $code]} {
            error "no $kind for code $code under $tag"
        }
    }
    if {[dict size $delays] != [llength [lsort -unique $expected]]} {
        error "delays for codes that were not asked for under $tag"
    }
    return $delays
}
# Neighbouring codes that hold the lowest and the highest step of every carry level
proc delay::carry_pairs {} {
    return {{0 1} {1 2} {3 4} {7 8} {15 16} {31 32} {63 64} {127 128}
        {254 255} {253 254} {251 252} {247 248} {239 240} {223 224} {191 192}}
}

proc delay::carry_codes {} {
    return [lsort -integer -unique [concat {*}[carry_pairs] 255]]
}

# Reduce the carry steps and both ends to the range, the steps and monotonicity. A step from
# code c to c + 1 turns on the units of its carry bit and turns off those of every lower bit,
# the same units at every code with that carry level. Only the load already switched in changes
# such a step, and it changes it steadily with the code, so the first and the last step of each
# level bound all the others. The measured steps must bracket the mean step, or they cannot
# stand for all 255.
proc delay::carry_figures {delays} {
    set steps {}
    foreach pair [carry_pairs] {
        lassign $pair low high
        foreach code $pair {
            if {![dict exists $delays $code]} {
                error "no delay for code $code"
            }
        }
        lappend steps [expr {[dict get $delays $high] - [dict get $delays $low]}]
    }
    foreach code {0 255} {
        if {![dict exists $delays $code]} {
            error "no delay for code $code"
        }
    }
    set range [expr {[dict get $delays 255] - [dict get $delays 0]}]
    set smallest [tcl::mathfunc::min {*}$steps]
    set largest [tcl::mathfunc::max {*}$steps]
    set mean [expr {$range / 255.0}]
    if {$mean < $smallest || $mean > $largest} {
        error [format "the carry steps of %.3f to %.3f ps do not bracket the mean step of %.3f ps" $smallest $largest $mean]
    }
    return [dict create range_ps $range step_max_ps $largest step_min_ps $smallest \
        step_mean_ps $mean monotonic [expr {$smallest > 0 && $range > 0 ? 1 : 0}]]
}

# Largest difference between the strobe delays of pair A and pair B at any code, and its sign
proc delay::pair_skew {rises falls} {
    if {![dict size $rises]} {
        error "no delays of pair A"
    }
    if {[lsort -integer [dict keys $rises]] ne [lsort -integer [dict keys $falls]]} {
        error "pair A and pair B are measured at different codes"
    }
    set worst 0.0
    set largest -1.0
    dict for {code rise} $rises {
        set difference [expr {[number $rise "pair A delay of code $code"] - [number [dict get $falls $code] "pair B delay of code $code"]}]
        if {abs($difference) > $largest} {
            set largest [expr {abs($difference)}]
            set worst $difference
        }
    }
    return $worst
}

# Estimate the code nearest a target delay above code 0 from both ends
proc delay::code_near {low high target} {
    set step [expr {($high - $low) / 255.0}]
    if {$step <= 0} {
        error "the delay does not grow from code 0 to code 255"
    }
    set code [expr {int(round($target / $step))}]
    return [expr {min(255, max(1, $code))}]
}

# Code-0 delay counted in steps, from the ring periods or the line's own ends
proc delay::offset_steps {zero full} {
    if {$full <= $zero || $zero <= 0} {
        error "code 255 must be slower than code 0, both positive"
    }
    return [expr {255.0 * $zero / ($full - $zero)}]
}

# Tracking law: the code whose ring period now equals the trained code's ring period at training, each
# period taken as linear in the code between the ring's ends
proc delay::tracked_code {code zero_now full_now zero_trained full_trained} {
    offset_steps $zero_now $full_now
    offset_steps $zero_trained $full_trained
    set period [expr {$zero_trained + $code * ($full_trained - $zero_trained) / 255.0}]
    return [expr {($period - $zero_now) * 255.0 / ($full_now - $zero_now)}]
}

# Former law of the code-0 ring alone, printed for comparison
proc delay::code0_law_code {code zero_now zero_trained full_trained} {
    set offset [offset_steps $zero_trained $full_trained]
    if {$zero_now <= 0} {
        error "the ring period must be positive"
    }
    set ratio [expr {double($zero_now) / $zero_trained}]
    return [expr {($code + $offset) / $ratio - $offset}]
}

# Run the ring at one code and report its period, and at code 0 the divided output's period too. The
# period is taken over the sixth and seventh periods, because the floating plates of the units that are off
# take a few periods to find their swing, and the logic counts the settled ring.
proc delay::ring_control {tag supply temperature code estimate divided} {
    set half [expr {$supply / 2.0}]
    set lines [list "option temp=$temperature" "alter vsupply dc=$supply" \
        "alter @venable\[pwl\] = \[ 0 0 0.2n 0 0.25n $supply \]"]
    lappend lines {*}[code_lines $supply $code]
    set periods [expr {$divided ? 20 : 9}]
    set length [format %.6g [expr {0.3e-9 + $periods * 1.3 * $estimate * 1e-12}]]

    # Stop at the last crossing measured, the eighth fall of the ring or the second rise of the divided
    # output, which comes later. The length above only bounds a ring that does not run.
    if {$divided} {
        set waits [concat {*}[lrepeat 2 [list "v(out) < $half" "v(out) > $half"]]]
    } else {
        set waits [concat {*}[lrepeat 8 [list "v(xring.ring) > $half" "v(xring.ring) < $half"]]]
    }
    lappend lines {*}[stop_lines $waits "tran 10p $length"]
    lappend lines "let first = -1" "let last = -1"
    lappend lines "meas tran first when v(xring.ring)=$half fall=6"
    lappend lines "meas tran last when v(xring.ring)=$half fall=8"
    lappend lines "let period_ps = (last - first) * 1e12 / 2"
    lappend lines "echo \"ring $tag $code period \$&period_ps\""
    if {$divided} {
        lappend lines "let first = -1" "let last = -1"
        lappend lines "meas tran first when v(out)=$half rise=1"
        lappend lines "meas tran last when v(out)=$half rise=2"
        lappend lines "let period_ps = (last - first) * 1e12"
        lappend lines "echo \"ring $tag $code divided \$&period_ps\""
    }
    lappend lines "destroy all"
    return [join $lines \n]
}

# Run a transient that pauses at each condition in turn and ends at the last one
# A wave counted by crossings is waited for on alternate sides of its level, so that each pair of
# waits passes one crossing as a measure counts it, whichever side the wave starts on.
proc delay::stop_lines {waits run} {
    if {![llength $waits]} {
        error "stop_lines: no condition to wait for"
    }
    set lines {}
    foreach wait $waits {
        lappend lines "stop when $wait" [expr {[llength $lines] ? "resume" : $run}] "delete all"
    }
    return $lines
}

# Read the ring lines that a deck echoes: tag, code, kind and period in picoseconds
proc delay::parse_rings {text expected} {
    set rings {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "ring *" $line]} {
            continue
        }
        if {[llength $line] != 5} {
            error "garbled ring line: $line"
        }
        lassign $line -> tag code kind value
        if {$kind ni {period divided}} {
            error "unknown ring figure in: $line"
        }
        number $value "ring $kind of $tag code $code"
        if {$value <= 0} {
            error "the ring did not oscillate: $line"
        }
        set key [list $tag $code $kind]
        if {[dict exists $rings $key]} {
            error "ring $kind of $tag code $code is reported twice"
        }
        dict set rings $key $value
    }
    foreach key $expected {
        if {![dict exists $rings $key]} {
            error "no ring [lindex $key 2] for [lindex $key 0] code [lindex $key 1]"
        }
    }
    return $rings
}

# Supply or temperature range over which a trained code stays in range under the law, from ring periods at
# a few points (position, period at code 0, period at code 255), each period taken as linear between
# neighbouring points
proc delay::covered_interval {points nominal code} {
    set points [lsort -real -index 0 $points]
    set training {}
    foreach point $points {
        if {abs([lindex $point 0] - $nominal) < 1e-9} {
            set training [lrange $point 1 2]
        }
    }
    if {$training eq {}} {
        error "no ring period at the training point $nominal"
    }
    lassign $training zero full
    set target [expr {$zero + $code * ($full - $zero) / 255.0}]

    # Walk outwards from training, and stop where the tracked code reaches 0 or 255
    set ends {}
    foreach direction {-1 1} {
        set walk {}
        foreach point [expr {$direction < 0 ? [lreverse $points] : $points}] {
            if {$direction * ([lindex $point 0] - $nominal) >= -1e-9} {
                lappend walk $point
            }
        }
        set reach [lindex $walk end 0]
        foreach from [lrange $walk 0 end-1] to [lrange $walk 1 end] {
            lassign $from x0 low0 high0
            lassign $to x1 low1 high1
            set moved [tracked_code $code $low1 $high1 $zero $full]
            set bound {}
            if {$moved < 0} {
                set bound 0.0
            } elseif {$moved > 255} {
                set bound 255.0
            }
            if {$bound ne {}} {
                set share [expr {$bound / 255.0}]
                set fraction [expr {($target - $low0 - $share * ($high0 - $low0)) / \
                    (($low1 - $low0) + $share * (($high1 - $high0) - ($low1 - $low0)))}]
                set reach [expr {$x0 + ($x1 - $x0) * $fraction}]
                break
            }
        }
        lappend ends $reach
    }
    return $ends
}

# Largest displacement of any output edge from the settled delay of code 127 on its own polarity
proc delay::jump_figure {text} {
    set reference {}
    set largest -1
    set count 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "edge *" $line]} {
            continue
        }
        if {[llength $line] != 5} {
            error "garbled edge line: $line"
        }
        lassign $line -> polarity index when value
        if {$polarity ni {rise fall}} {
            error "unknown edge polarity in: $line"
        }
        number $when "launch time of $polarity edge $index"
        number $value "delay of $polarity edge $index"
        if {$value <= 0} {
            error "the output edge of $polarity edge $index was not found"
        }
        if {![dict exists $reference $polarity]} {
            dict set reference $polarity $value
            continue
        }
        incr count
        set largest [expr {max($largest, abs($value - [dict get $reference $polarity]))}]
    }
    if {[dict size $reference] != 2 || $count < 4} {
        error "the step run needs settled edges of both polarities and edges after them"
    }
    return $largest
}

# Code sources of the step run, 127 until the step and 128 after it
proc delay::step_sources {supply when} {
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set before [expr {(127 >> $bit) & 1 ? $supply : 0}]
        set after [expr {(128 >> $bit) & 1 ? $supply : 0}]
        lappend lines "vcode$bit code${bit}_logic 0 pwl(0 $before [format %.6g $when] $before [format %.6g [expr {$when + 50e-12}]] $after)"
    }
    return [join $lines \n]
}

# Retiming flop and a two-inverter buffer a bit, as the logic drives its switches. Each buffer is
# sized to its bit's share of the 255 switches, so that every bit switches within a few picoseconds.
proc delay::step_retime {} {
    set lines {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set drive [expr {max(0.42, 4.0 * (1 << $bit) / 128.0)}]
        set first [expr {max(0.42, $drive / 4.0)}]
        set sizes [list invert $first code${bit}_b code${bit}_held drive $drive code$bit code${bit}_b]
        lappend lines "xretime$bit code${bit}_logic half code${bit}_held code${bit}_spare vdd 0 rx_demux"
        foreach {name width output input} $sizes {
            set wide [expr {2.5 * $width}]
            lappend lines [format "x%s%d_n %s %s 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=%.3g nf=1 ad=%.3g as=%.3g pd=%.3g ps=%.3g mult=1 m=1" \
                $name $bit $output $input $width [expr {0.29 * $width}] [expr {0.29 * $width}] [expr {2 * ($width + 0.29)}] [expr {2 * ($width + 0.29)}]]
            lappend lines [format "x%s%d_p %s %s vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=%.3g nf=1 ad=%.3g as=%.3g pd=%.3g ps=%.3g mult=1 m=1" \
                $name $bit $output $input $wide [expr {0.29 * $wide}] [expr {0.29 * $wide}] [expr {2 * ($wide + 0.29)}] [expr {2 * ($wide + 0.29)}]]
        }
    }
    return [join $lines \n]
}

# Measure every edge from the settled code 127 through the step, each near the delay of code 127
proc delay::step_control {supply estimates first last stop} {
    variable period
    set half [expr {$supply / 2.0}]
    set lines [list "tran 10p [format %.6g $stop]"]
    foreach polarity {rise fall} {
        set seconds [expr {[dict get $estimates $polarity] * 1e-12}]
        for {set index $first} {$index <= $last} {incr index} {
            lappend lines "let launch = -1" "let arrive = -1"
            lappend lines "meas tran launch when v(in)=$half $polarity=$index"
            lappend lines "let window = launch + [format %.6g [expr {$seconds - $period / 2}]]"
            lappend lines "meas tran arrive when v(out)=$half $polarity=1 td=\$&window"
            lappend lines "let delay_ps = (arrive - launch) * 1e12"
            lappend lines "let launch_ns = launch * 1e9"
            lappend lines "echo \"edge $polarity $index \$&launch_ns \$&delay_ps\""
        }
    }
    return [join $lines \n]
}

proc delay::print_figures {figures} {
    foreach name {range_ps step_max_ps step_mean_ps monotonic step_ratio code0_steps ring_steps ring_period0_ns
            ring_period255_ns ring_out_mhz drift_untracked_ps drift_tracked_ps drift_code0_law_ps track_margin_codes
            track_supply_low_v track_supply_high_v track_temp_low_c track_temp_high_c supply_ps_per_mv step_jump_ps
            pair_skew_ps line_energy_pj} {
        set value [dict get $figures $name]
        if {$name eq "monotonic"} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.4g" $name $value]
        }
    }
}

proc delay::main {} {
    variable period
    set root [file normalize [file join [file dirname [info script]] ..]]
    set folder [environment_value SIGNOFF_DIR]
    set header [environment_value SIGNOFF_HEADER]
    set netlist [environment_value SIGNOFF_NETLIST]
    set supply [number [environment_value SIGNOFF_VDD] SIGNOFF_VDD]
    set temperature [number [environment_value SIGNOFF_TEMP] SIGNOFF_TEMP]
    set corner [environment_value SIGNOFF_CORNER]
    set start [cpu_seconds]
    puts "delay: corner $corner at $supply V and $temperature C"

    # Check the cells and the templates before simulating
    set cells [bench::require_cells $netlist {rx_delay rx_ring_gate rx_div2 rx_demux}]
    set ring [file join $root netlist rx_ring.spice]
    if {![regexp -nocase -line {^\.subckt\s+rx_ring\s} [read_text $ring]]} {
        error "no subcircuit rx_ring in $ring"
    }
    set line_template [read_text [file join $root benches delay.sp]]
    set ring_template [read_text [file join $root benches delay_ring.sp]]
    set step_template [read_text [file join $root benches delay_step.sp]]
    set typical [corner_conditions [read_text [file join $root signoff reicoil.limits.toml]] tt]
    set typical_header [file join $folder typical_header.spice]
    write_text $typical_header [typical_header [read_text $header] [dict get $typical vdd] [dict get $typical temp]]

    # Write and run one deck
    set run {{name text} {
        upvar folder folder
        set deck [file join $folder $name.sp]
        delay::write_text $deck $text
        puts "delay: running $name"
        return [delay::run_ngspice $deck [file join $folder $name.log]]
    }}
    set line_deck {{models level control {settled 0}} {
        upvar line_template template netlist netlist
        set source [expr {$settled ? [delay::settled_source $level] : [delay::periodic_source $level]}]
        return [delay::fill_template $template [dict create HEADER $models NETLIST $netlist SUPPLY $level \
            SOURCE $source CONTROL $control]]
    }}

    # Measure both ends settled, then the neighbours of every carry level in short runs
    set output [apply $run ends [apply $line_deck $header $supply [settled_control corner $supply {0 255}] 1]]
    set ends [parse_delays $output corner {0 255}]
    set zero [dict get $ends 0]
    set full [dict get $ends 255]
    puts [format "delay: code 0 %.2f ps, code 255 %.2f ps" $zero $full]
    set energy [parse_energy $output corner 255]
    puts [format "delay: the line draws %.3f pJ a UI at code 255" $energy]
    set estimates {}
    foreach code [carry_codes] {
        dict set estimates $code [expr {$zero + $code * ($full - $zero) / 255.0}]
    }
    set output [apply $run carries [apply $line_deck $header $supply [window_control corner $supply $estimates 1]]]
    set carries [parse_delays $output corner [carry_codes]]
    set falls [parse_delays $output corner [carry_codes] delay_b]

    # Allow the short runs 1 % of the range against the settled ends. Three periods of warm-up leave
    # the slow corner short of the steady state at the top codes, spread over many steps.
    set range [expr {$full - $zero}]
    set allowed [expr {max(1.0, 0.01 * abs($range))}]
    foreach code {0 255} {
        set difference [expr {[dict get $carries $code] - [dict get $ends $code]}]
        if {abs($difference) > $allowed} {
            error [format "short runs differ from the settled run by %.2f ps at code %d" $difference $code]
        }
    }
    set figures [carry_figures $carries]
    dict set figures line_energy_pj $energy
    dict set figures range_ps $range
    dict set figures step_mean_ps [expr {$range / 255.0}]
    dict set figures code0_steps [offset_steps $zero $full]
    puts [format "delay: range %.1f ps, carry steps %.2f to %.2f ps, monotonic %d, code 0 at %.1f steps" \
        $range [dict get $figures step_min_ps] [dict get $figures step_max_ps] [dict get $figures monotonic] \
        [dict get $figures code0_steps]]

    # Compare the strobes of both pairs at every carry code
    set differences {}
    foreach code [carry_codes] {
        lappend differences [format %d:%+.1f $code [expr {[dict get $carries $code] - [dict get $falls $code]}]]
    }
    puts "delay: pair A less pair B in ps at each code, $differences"
    set skew [pair_skew $carries $falls]
    dict set figures pair_skew_ps [expr {abs($skew)}]
    puts [format "delay: largest pair skew %+.1f ps" $skew]

    # Take the typical mean step from a run of both ends with typical models
    set typical_supply [dict get $typical vdd]
    set output [apply $run typical [apply $line_deck $typical_header $typical_supply \
        [settled_control typical $typical_supply {0 255}] 1]]
    set reference [parse_delays $output typical {0 255}]
    set typical_step [expr {([dict get $reference 255] - [dict get $reference 0]) / 255.0}]
    if {$typical_step <= 0} {
        error "the typical run shows no range"
    }
    dict set figures step_ratio [expr {[dict get $figures step_mean_ps] / $typical_step}]
    puts [format "delay: typical mean step %.3f ps" $typical_step]

    # Conditions: the corner itself, both supplies at its temperature, both temperatures at its supply
    variable low
    variable high
    variable cold
    variable hot
    set conditions [dict create nominal [list $supply $temperature]]
    foreach {name level heat} [list low_supply $low $temperature high_supply $high $temperature \
            cold $supply $cold hot $supply $hot] {
        if {abs($level - $supply) > 1e-6 || abs($heat - $temperature) > 1e-6} {
            dict set conditions $name [list $level $heat]
        }
    }

    # Run the ring at both ends in every condition, and count its divided output at the corner
    set guess [expr {2 * $zero + 300.0}]
    set control {}
    set expected [list {nominal 0 divided}]
    dict for {name condition} $conditions {
        lassign $condition level heat
        set divided [expr {$name eq "nominal"}]
        lappend control [ring_control $name $level $heat 0 $guess $divided]
        lappend control [ring_control $name $level $heat 255 [expr {2 * $full + 300.0}] 0]
        lappend expected [list $name 0 period] [list $name 255 period]
    }
    set text [fill_template $ring_template [dict create HEADER $header NETLIST $netlist RING $ring SUPPLY $supply \
        CONTROL [join $control \n]]]
    set rings [parse_rings [apply $run ring $text] $expected]
    set ring_zero [dict get $rings {nominal 0 period}]
    set ring_full [dict get $rings {nominal 255 period}]
    set ring_out [expr {1e6 / [dict get $rings {nominal 0 divided}]}]
    dict set figures ring_period0_ns [expr {$ring_zero / 1000.0}]
    dict set figures ring_period255_ns [expr {$ring_full / 1000.0}]
    dict set figures ring_out_mhz $ring_out
    set offset [offset_steps $ring_zero $ring_full]
    dict set figures ring_steps $offset
    puts [format "delay: ring period %.1f ps at code 0 and %.1f ps at code 255, %.1f steps, divided to %.1f MHz" \
        $ring_zero $ring_full $offset $ring_out]

    # Train at codes near 0.5 UI and 1.5 UI above code 0, then apply the law, which counts both ring ends,
    # in every condition, and for comparison the law of the code-0 ring alone
    set trained [list [code_near $zero $full [expr {$period / 4 * 1e12}]] \
        [code_near $zero $full [expr {$period * 3 / 4 * 1e12}]]]
    set tracked {}
    set single {}
    set margin 1e9
    dict for {name condition} $conditions {
        set now [dict get $rings [list $name 0 period]]
        set now_full [dict get $rings [list $name 255 period]]
        foreach code $trained {
            set exact [tracked_code $code $now $now_full $ring_zero $ring_full]
            set moved [expr {int(round($exact))}]
            set margin [expr {min($margin, min($moved, 255 - $moved))}]
            dict set tracked $name $code $moved
            set alone [code0_law_code $code $now $ring_zero $ring_full]
            dict set single $name $code [expr {int(round($alone))}]
            puts [format "delay: %s, trained code %d tracks to %.2f (%d), with the code-0 ring alone to %.2f" \
                $name $code $exact $moved $alone]
        }
    }
    dict set figures track_margin_codes $margin

    # Measure the line at the trained and the tracked codes in every condition
    set step [expr {$range / 255.0}]
    set control {}
    dict for {name condition} $conditions {
        lassign $condition level heat
        set now [dict get $rings [list $name 0 period]]
        set ratio [expr {double($now) / $ring_zero}]
        set slope [expr {([dict get $rings [list $name 255 period]] - $now) / ($ring_full - $ring_zero)}]
        set estimates {}
        foreach code [lsort -integer -unique [concat $trained [dict values [dict get $tracked $name]] \
                [dict values [dict get $single $name]]]] {
            if {$code >= 0 && $code <= 255} {
                dict set estimates $code [expr {$ratio * $zero + $slope * $code * $step}]
            }
        }
        dict set measured_codes $name [dict keys $estimates]
        lappend control {*}[condition_lines $level $heat] [window_control $name $level $estimates]
    }
    set output [apply $run tracking [apply $line_deck $header $supply [join $control \n]]]

    # Compare every condition with training, with and without the law
    set drift_tracked 0.0
    set drift_untracked 0.0
    set drift_single 0.0
    set base [parse_delays $output nominal [dict get $measured_codes nominal]]
    dict for {name condition} $conditions {
        set delays [parse_delays $output $name [dict get $measured_codes $name]]
        foreach code $trained {
            set untracked [expr {[dict get $delays $code] - [dict get $base $code]}]
            set drift_untracked [expr {max($drift_untracked, abs($untracked))}]
            set moved [dict get $tracked $name $code]
            if {$moved >= 0 && $moved <= 255} {
                set after [expr {[dict get $delays $moved] - [dict get $base $code]}]
                set drift_tracked [expr {max($drift_tracked, abs($after))}]
                puts [format "delay: %s, code %d moves %+.1f ps untracked and %+.1f ps at code %d" \
                    $name $code $untracked $after $moved]
            } else {
                puts [format "delay: %s, code %d moves %+.1f ps untracked and leaves the range tracked" \
                    $name $code $untracked]
            }
            set moved [dict get $single $name $code]
            if {$moved >= 0 && $moved <= 255} {
                set after [expr {[dict get $delays $moved] - [dict get $base $code]}]
                set drift_single [expr {max($drift_single, abs($after))}]
                puts [format "delay: %s, code %d moves %+.1f ps at code %d with the code-0 ring alone" \
                    $name $code $after $moved]
            }
        }
    }
    dict set figures drift_tracked_ps $drift_tracked
    dict set figures drift_untracked_ps $drift_untracked
    dict set figures drift_code0_law_ps $drift_single

    # Supply sensitivity between both supplies, at the larger trained code
    set code [lindex $trained end]
    foreach name {low_supply high_supply} level [list $low $high] {
        set at($name) [expr {[dict exists $conditions $name] ? [dict get [parse_delays $output $name \
            [dict get $measured_codes $name]] $code] : [dict get $base $code]}]
    }
    dict set figures supply_ps_per_mv [expr {($at(low_supply) - $at(high_supply)) / (($high - $low) * 1000.0)}]

    # Range of supply and temperature over which both trained codes stay in range
    set supplies [list [list $supply $ring_zero $ring_full]]
    set temperatures [list [list $temperature $ring_zero $ring_full]]
    foreach name {low_supply high_supply} level [list $low $high] {
        if {[dict exists $conditions $name]} {
            lappend supplies [list $level [dict get $rings [list $name 0 period]] [dict get $rings [list $name 255 period]]]
        }
    }
    foreach name {cold hot} heat [list $cold $hot] {
        if {[dict exists $conditions $name]} {
            lappend temperatures [list $heat [dict get $rings [list $name 0 period]] [dict get $rings [list $name 255 period]]]
        }
    }
    set supply_ends [list $low $high]
    set temperature_ends [list $cold $hot]
    foreach code $trained {
        lassign [covered_interval $supplies $supply $code] bottom top
        set supply_ends [list [expr {max([lindex $supply_ends 0], $bottom)}] [expr {min([lindex $supply_ends 1], $top)}]]
        lassign [covered_interval $temperatures $temperature $code] bottom top
        set temperature_ends [list [expr {max([lindex $temperature_ends 0], $bottom)}] [expr {min([lindex $temperature_ends 1], $top)}]]
    }
    lassign $supply_ends a b
    dict set figures track_supply_low_v $a
    dict set figures track_supply_high_v $b
    lassign $temperature_ends a b
    dict set figures track_temp_low_c $a
    dict set figures track_temp_high_c $b

    # Step the code from 127 to 128 under a running strobe, every bit retimed on the divided strobe.
    # The step waits until the reference edge, the sixth of each polarity, has left the line, and
    # falls midway between two rising edges of out_n, so that it is half a strobe period from any
    # sampling edge of the retiming flops whatever the phase of the divider.
    set before [dict get $carries 127]
    set after [dict get $carries 128]
    set earliest [expr {6.375e-9 + $before * 1e-12 + 1e-9}]
    set strobe [expr {0.75e-9 + $before * 1e-12 + $period / 2}]
    set when [expr {$strobe + ceil(($earliest - $strobe) / $period) * $period}]
    set last [expr {int(ceil(($when + 4e-9) / $period)) + 2}]
    set stop [expr {$last * $period + $after * 1e-12 + 0.6e-9}]
    set text [fill_template $step_template [dict create HEADER $header NETLIST $netlist SUPPLY $supply \
        CODES [step_sources $supply $when] RETIME [step_retime] \
        CONTROL [step_control $supply [dict create rise $before fall $before] 6 $last $stop]]]
    dict set figures step_jump_ps [jump_figure [apply $run step $text]]

    puts [format "delay: %.0f CPU seconds" [expr {[cpu_seconds] - $start}]]
    print_figures $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch delay::main message]} {
        puts stderr "delay: $message"
        exit 1
    }
}
