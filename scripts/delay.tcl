# Strobe delay line bench
source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval delay {
    namespace import ::bench::*
    variable period 1.25e-9
}

proc delay::number {value what} {
    if {![string is double -strict $value]} {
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

# Measure whole delays at a few codes, from the start with the long pulse
proc delay::settled_control {supply codes} {
    set half [expr {$supply / 2.0}]
    set lines [list "foreach code $codes"]
    lappend lines {*}[code_lines $supply {$code}]
    lappend lines "  tran 10p 22n"
    lappend lines "  let launch = -1" "  let arrive = -1"
    lappend lines "  meas tran launch when v(in)=$half rise=5"
    lappend lines "  meas tran arrive when v(out)=$half rise=5"
    lappend lines "  let delay_ps = (arrive - launch) * 1e12"
    lappend lines "  let launch_ns = launch * 1e9"
    lappend lines "  echo \"delay \$code \$&launch_ns \$&delay_ps\""
    lappend lines "end"
    return [join $lines \n]
}

# Step the code and find each output edge next to the delay of the code before
proc delay::sweep_control {supply first last start_ps} {
    variable period
    set half [expr {$supply / 2.0}]
    set lines [list "let code = $first" "let previous = [format %.6g [expr {$start_ps * 1e-12}]]"]
    lappend lines "while code <= $last"
    lappend lines {*}[code_lines $supply code]
    lappend lines "  let stop = 1.4e-9 + previous + 0.4e-9"
    lappend lines "  tran 10p \$&stop"
    lappend lines "  let launch = -1" "  let arrive = -1"
    lappend lines "  meas tran launch when v(in)=$half rise=2"
    lappend lines "  let window = launch + previous - [format %.6g [expr {$period / 2}]]"
    lappend lines "  meas tran arrive when v(out)=$half rise=1 td=\$&window"
    lappend lines "  let previous = arrive - launch"
    lappend lines "  let delay_ps = previous * 1e12"
    lappend lines "  let launch_ns = launch * 1e9"
    lappend lines "  echo \"delay \$&code \$&launch_ns \$&delay_ps\""
    lappend lines "  let code = code + 1"
    lappend lines "end"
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

# Read the delay lines that a deck echoes, one a code, in picoseconds
proc delay::parse_delays {text expected} {
    set delays {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "delay *" $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "garbled delay line: $line"
        }
        lassign $line -> code launch value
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
            error "no delay for code $code"
        }
    }
    if {[dict size $delays] != [llength $expected]} {
        error "delays for codes that were not asked for"
    }
    return $delays
}

# Take the steps between neighbouring codes, in code order
proc delay::steps {delays} {
    set codes [lsort -integer [dict keys $delays]]
    if {[llength $codes] < 2} {
        error "steps need at least two codes"
    }
    set result {}
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        if {$high != $low + 1} {
            error "code [expr {$low + 1}] is missing"
        }
        lappend result [expr {[dict get $delays $high] - [dict get $delays $low]}]
    }
    return $result
}

# Reduce a full sweep to its range, steps and monotonicity
proc delay::sweep_figures {delays} {
    set steps [steps $delays]
    if {[llength $steps] != 255 || [lindex [lsort -integer [dict keys $delays]] 0] != 0} {
        error "a sweep needs codes 0 to 255"
    }
    set range [expr {[dict get $delays 255] - [dict get $delays 0]}]
    set largest [tcl::mathfunc::max {*}$steps]
    set monotonic [expr {[tcl::mathfunc::min {*}$steps] > 0 ? 1 : 0}]
    return [dict create range_ps $range step_max_ps $largest step_mean_ps [expr {$range / 255.0}] monotonic $monotonic]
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

# Pick the measured code whose delay above code 0 lies nearest a target
proc delay::nearest_code {delays base target} {
    set best {}
    foreach code [lsort -integer [dict keys $delays]] {
        if {$code == 0} {
            continue
        }
        set miss [expr {abs([dict get $delays $code] - $base - $target)}]
        if {$best eq {} || $miss < $distance} {
            set best $code
            set distance $miss
        }
    }
    if {$best eq {}} {
        error "no code to choose from"
    }
    return $best
}

proc delay::print_figures {figures} {
    foreach name {range_ps step_max_ps step_mean_ps monotonic step_ratio drift_ps drift_code} {
        set value [dict get $figures $name]
        if {$name in {monotonic drift_code}} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.3f" $name $value]
        }
    }
}

proc delay::main {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set folder [environment_value SIGNOFF_DIR]
    set header [environment_value SIGNOFF_HEADER]
    set netlist [environment_value SIGNOFF_NETLIST]
    set supply [number [environment_value SIGNOFF_VDD] SIGNOFF_VDD]
    set corner [environment_value SIGNOFF_CORNER]
    puts "delay: corner $corner at $supply V"

    # Check the cell and the templates before simulating
    if {![regexp -nocase -line {^\.subckt\s+rx_delay\s} [read_text $netlist]]} {
        error "no subcircuit rx_delay in $netlist"
    }
    set template [read_text [file join $root benches delay.sp]]
    set typical [corner_conditions [read_text [file join $root signoff reicoil.limits.toml]] tt]
    set typical_header [file join $folder typical_header.spice]
    write_text $typical_header [typical_header [read_text $header] [dict get $typical vdd] [dict get $typical temp]]
    puts "delay: typical header written to $typical_header"

    # Write and run one deck
    set run_deck {{name models level source control codes} {
        upvar folder folder template template netlist netlist
        set deck [file join $folder $name.sp]
        delay::write_text $deck [delay::fill_template $template [dict create HEADER $models NETLIST $netlist \
            SUPPLY $level SOURCE $source CONTROL $control]]
        puts "delay: running $name"
        return [delay::parse_delays [delay::run_ngspice $deck [file join $folder $name.log]] $codes]
    }}

    # Measure both ends from a settled start
    set ends [apply $run_deck ends $header $supply [settled_source $supply] [settled_control $supply {0 255}] {0 255}]
    puts [format "delay: code 0 %.2f ps, code 255 %.2f ps" [dict get $ends 0] [dict get $ends 255]]

    # Sweep every code, each run short and seeded by the code before
    set codes {}
    for {set code 0} {$code < 256} {incr code} {
        lappend codes $code
    }
    set sweep [apply $run_deck sweep $header $supply [periodic_source $supply] \
        [sweep_control $supply 0 255 [dict get $ends 0]] $codes]

    # Allow the short runs 1 % of the range against the settled ends. One period of warm-up leaves
    # the slow corner about 12 ps short of the steady state at the top codes, spread over many steps.
    set range [expr {[dict get $ends 255] - [dict get $ends 0]}]
    set allowed [expr {max(1.0, 0.01 * abs($range))}]
    foreach code {0 255} {
        set difference [expr {[dict get $sweep $code] - [dict get $ends $code]}]
        if {abs($difference) > $allowed} {
            error [format "short runs differ from the settled run by %.2f ps at code %d" $difference $code]
        }
    }

    # Take the steps from the sweep and the range from the settled ends
    set figures [sweep_figures $sweep]
    dict set figures range_ps $range
    dict set figures step_mean_ps [expr {$range / 255.0}]
    puts [format "delay: range %.1f ps, largest step %.2f ps, smallest step %.2f ps, monotonic %d" \
        $range [dict get $figures step_max_ps] [tcl::mathfunc::min {*}[steps $sweep]] [dict get $figures monotonic]]

    # Take the typical mean step from a run of both ends with typical models
    set typical_supply [dict get $typical vdd]
    set reference [apply $run_deck typical $typical_header $typical_supply [settled_source $typical_supply] \
        [settled_control $typical_supply {0 255}] {0 255}]
    set typical_step [expr {([dict get $reference 255] - [dict get $reference 0]) / 255.0}]
    if {$typical_step <= 0} {
        error "the typical run shows no range"
    }
    dict set figures step_ratio [expr {[dict get $figures step_mean_ps] / $typical_step}]
    puts [format "delay: typical mean step %.3f ps" $typical_step]

    # Measure the supply drift near 600 ps above code 0 at the low supply
    set low 1.71
    set high 1.89
    if {abs($supply - $low) < 1e-6} {
        set at_low $sweep
    } else {
        set ends_low [apply $run_deck low_ends $header $low [periodic_source $low] \
            [sweep_control $low 0 0 [dict get $sweep 0]]\n[sweep_control $low 255 255 [dict get $sweep 255]] {0 255}]
        set guess [code_near [dict get $ends_low 0] [dict get $ends_low 255] 600.0]
        set first [expr {max(1, $guess - 2)}]
        set last [expr {min(255, $guess + 2)}]
        set near {}
        for {set code $first} {$code <= $last} {incr code} {
            lappend near $code
        }
        set at_low [apply $run_deck low_near $header $low [periodic_source $low] \
            [sweep_control $low $first $last [dict get $sweep $first]] $near]
        dict set at_low 0 [dict get $ends_low 0]
    }
    set code [nearest_code $at_low [dict get $at_low 0] 600.0]
    set at_high [apply $run_deck high_near $header $high [periodic_source $high] \
        [sweep_control $high $code $code [dict get $at_low $code]] $code]
    set change [expr {[dict get $at_high $code] - [dict get $at_low $code]}]
    puts [format "delay: code %d, %.2f ps at %.2f V and %.2f ps at %.2f V, change %+.2f ps" \
        $code [dict get $at_low $code] $low [dict get $at_high $code] $high $change]
    dict set figures drift_ps [expr {abs($change)}]
    dict set figures drift_code $code
    print_figures $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch delay::main message]} {
        puts stderr "delay: $message"
        exit 1
    }
}
