# Delay-locked bias runs and their measurements
source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval dll {
    namespace import ::bench::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable edge 40e-12
    variable phase 0.5e-9
    variable release 10e-9
    variable stop {fast 300e-9 slow 300e-9 locked 120e-9}

    # A lock for another bench ends at the first checkpoint where vctl and the loop capacitor each
    # moved by less than 0.1 mV between the last two spans of 40 periods, 0.1 mV being the step of
    # the .ic lines that it gives. The ss corner settles slowest and runs the whole 300 ns.
    variable checkpoints {200e-9 225e-9 250e-9 275e-9}
    variable drift 1e-4
    variable columns {time vctl vloop lock tap1 tap5 tap9 tap13 tap17 tap21}

    # Clock period and the taps, four stages apart, up to the feedback tap of each rate
    variable period {0 1.25e-9 1 1.0e-9}
    variable chain {0 {tap1 tap5 tap9 tap13 tap17 tap21} 1 {tap1 tap5 tap9 tap13 tap17}}

    # Settled means every period's delay within 1 % of the period of its final value, for 40 periods
    variable tolerance 0.01
    variable hold 40
}

# Report progress
proc dll::say {message} {
    puts "dll: $message"
    flush stdout
}

# Read the waves that wrdata wrote and refuse a file that is short, garbled or not finite
proc dll::read_waves {path} {
    variable columns
    return [measure::read_waves $path $columns]
}

# Follow each rising edge of the first wave through the later ones
# Each later wave must rise after the one before it, within one period, so that the delay of an edge
# is found even where the whole line holds more than one period. Returns {start delay} pairs.
proc dll::replica_delays {times waves level period} {
    if {[llength $waves] < 2} {
        error "replica_delays: [llength $waves] waves, at least two are needed"
    }
    set edges [lmap wave $waves {measure::crossings $times $wave $level rise}]
    set found {}
    foreach start [lindex $edges 0] {
        set time $start
        foreach later [lrange $edges 1 end] {
            set index [lsearch -sorted -real -bisect $later $time]
            set next [lindex $later [expr {$index + 1}]]
            if {$next eq {} || $next - $time > $period} {
                set time {}
                break
            }
            set time $next
        }
        if {$time ne {}} {
            lappend found [list $start [expr {$time - $start}]]
        }
    }
    if {[llength $found] < 2} {
        error "replica_delays: fewer than two edges passed the whole line"
    }
    return $found
}

# Final delay, the mean of the last eight periods
proc dll::final_delay {delays} {
    if {[llength $delays] < 8} {
        error "final_delay: [llength $delays] periods, at least eight are needed"
    }
    set last [lmap pair [lrange $delays end-7 end] {lindex $pair 1}]
    return [expr {[tcl::mathop::+ {*}$last] / 8.0}]
}

# Start of the first period from which every delay stays within a tolerance of the final delay
# A run that holds the final delay for fewer than hold periods has not shown that it settled.
proc dll::settle {delays tolerance hold} {
    set final [final_delay $delays]
    set first 0
    set index 0
    foreach pair $delays {
        if {abs([lindex $pair 1] - $final) > $tolerance} {
            set first [expr {$index + 1}]
        }
        incr index
    }
    set count [expr {[llength $delays] - $first}]
    if {$count < $hold} {
        error [format "settle: the delay holds within %.1f ps of its final %.1f ps for %d periods, under %d" \
            [expr {$tolerance * 1e12}] [expr {$final * 1e12}] $count $hold]
    }
    return [lindex $delays $first 0]
}

# Number of periods that the replica holds, or the ratio itself when it is not near a whole number
proc dll::periods {delay period} {
    measure::number $delay periods
    measure::number $period periods
    if {$period <= 0} {
        error "periods: period $period is not positive"
    }
    set ratio [expr {double($delay) / $period}]
    set nearest [expr {round($ratio)}]
    if {$nearest >= 1 && abs($ratio - $nearest) <= 0.05} {
        return $nearest
    }
    return [format %.3f $ratio]
}

# Pick the value farthest from a target, the first of equals
proc dll::farthest {values target} {
    if {![llength $values]} {
        error "farthest: no values"
    }
    set chosen [measure::number [lindex $values 0] farthest]
    foreach value [lrange $values 1 end] {
        if {abs([measure::number $value farthest] - $target) > abs($chosen - $target)} {
            set chosen $value
        }
    }
    return $chosen
}

# Highest less lowest value of a wave from one time to another
proc dll::spread {times values from to} {
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to <= $from} {
        error [format "spread: %.3f to %.3f ns is not inside the run" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    set inside [lmap time $times value $values {
        expr {$time >= $from && $time <= $to ? $value : [continue]}
    }]
    if {[llength $inside] < 3} {
        error [format "spread: fewer than three samples from %.3f to %.3f ns" [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    return [expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}]
}

# Mean of a wave from one time to another
proc dll::mean {times values from to} {
    return [expr {[measure::integral $times $values $from $to] / ($to - $from)}]
}

# Write the deck of one tx_dll run and give its path
# start is fast (loop and vctl at the supply) or slow (both at ground), each with reset held for the
# first 10 ns, or a {vctl vloop} pair from an earlier lock with reset low throughout and the detector
# not yet armed, as a bench that starts at lock by .ic has it. rate is 1 for 2 Gb/s.
proc dll::write_deck {folder name header netlist supply start rate {run {}}} {
    variable root
    variable edge
    variable phase
    variable release
    variable columns
    variable period
    set template [read_text [file join $root benches dll.sp]]
    set waves [file join $folder $name.waves.txt]
    file delete $waves
    set vectors {v(vctl) v(xdll.vloop) v(lock) v(xdll.tap1) v(xdll.tap5) v(xdll.tap9) v(xdll.tap13) v(xdll.tap17) v(xdll.tap21)}
    set control [join [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "option klu" \
        "save [join $vectors { }]" \
        [expr {[llength $run] ? [join $run \n] : "tran 10p [format %.6g [run_length $start]]"}] \
        "let vloop = v(xdll.vloop)" \
        [join [lmap tap [lrange $columns 4 end] {format "let %s = v(xdll.%s)" $tap $tap}] \n] \
        "wrdata $waves vctl vloop lock [join [lrange $columns 4 end] { }]" \
        "echo dll_run_complete" .endc] \n]
    set parameters [format ".param period=%.6g edge=%.6g phase=%.6g release=%.6g rate=%d held=%d" \
        [dict get $period $rate] $edge $phase $release $rate [expr {[llength $start] == 1}]]
    set start_lines [start_lines $start $supply]
    set deck [file join $folder $name.sp]
    write_text $deck [fill_template $template [dict create HEADER $header NETLIST $netlist \
        PARAMETERS $parameters START $start_lines CONTROL $control]]
    return $deck
}

# Read the waves of a finished run and refuse a run that stopped short
proc dll::read_run {folder name start} {
    set length [run_length $start]
    set table [read_waves [file join $folder $name.waves.txt]]
    if {[lindex [dict get $table time] end] < $length * 0.999} {
        error "read_run: the waves of $name end at [lindex [dict get $table time] end] s, before $length s"
    }
    return $table
}

# Run tx_dll alone and read its waves
proc dll::simulate {folder name header netlist supply start rate} {
    set deck [write_deck $folder $name $header $netlist $supply $start $rate]
    bench::run_ngspice $deck [file join $folder $name.log] dll_run_complete
    return [read_run $folder $name $start]
}

# Length of a run from its start
proc dll::run_length {start} {
    variable stop
    return [dict get $stop [expr {[llength $start] == 1 ? $start : "locked"}]]
}

# Initial conditions of a start
proc dll::start_lines {start supply} {
    if {$start eq "fast" || $start eq "slow"} {
        set level [expr {$start eq "fast" ? $supply : 0.0}]
        return [format ".ic v(xdll.vloop)=%.4f v(vctl)=%.4f" $level $level]
    }
    if {[llength $start] != 2} {
        error "start_lines: start '$start' is not fast, slow or a {vctl vloop} pair"
    }
    lassign $start vctl vloop
    measure::number $vctl start_lines
    measure::number $vloop start_lines
    return [format ".ic v(vctl)=%.4f v(xdll.vloop)=%.4f v(xdll.armed)=0 v(xdll.disarm)=%.4f" $vctl $vloop $supply]
}

# Lock figures of one run whose loop starts at a given time
proc dll::figures {table supply rate from_time} {
    variable period
    variable chain
    variable tolerance
    variable hold
    set times [dict get $table time]
    set clock [dict get $period $rate]
    set waves [lmap tap [dict get $chain $rate] {dict get $table $tap}]
    set delays [replica_delays $times $waves [expr {$supply / 2}] $clock]
    set settled [settle $delays [expr {$tolerance * $clock}] $hold]
    set final [final_delay $delays]

    # Take the loop's levels over its last 40 periods
    set to [lindex $times end]
    set from [expr {$to - $hold * $clock}]
    set lock [expr {[tcl::mathfunc::min {*}[lmap time $times value [dict get $table lock] {
        expr {$time >= $from ? $value : [continue]}
    }]] > $supply / 2 ? 1 : 0}]
    return [dict create lock_time [expr {$settled - $from_time}] delay $final periods [periods $final $clock] \
        error [expr {($final - $clock) / $clock}] \
        ripple [spread $times [dict get $table vctl] $from $to] \
        vctl [mean $times [dict get $table vctl] $from $to] \
        vloop [mean $times [dict get $table vloop] $from $to] lock $lock]
}

# Control lines of a run from the fast end that pauses at each checkpoint and ends at the first one
# where vctl and the loop capacitor have held
proc dll::checkpoint_lines {rate} {
    variable checkpoints
    variable drift
    variable hold
    variable period
    set span [expr {$hold * [dict get $period $rate]}]
    set lines [list "stop when time > [format %.6g [lindex $checkpoints 0]]" \
        "tran 10p [format %.6g [run_length fast]]" "let held = 0"]
    set first 1
    foreach checkpoint $checkpoints {
        set measures {}
        foreach {name vector} {vctl v(vctl) vloop v(xdll.vloop)} {
            lappend measures [format "meas tran %s_now avg %s from=%.6g to=%.6g" $name $vector \
                [expr {$checkpoint - $span}] $checkpoint] \
                [format "meas tran %s_before avg %s from=%.6g to=%.6g" $name $vector \
                [expr {$checkpoint - 2 * $span}] [expr {$checkpoint - $span}]]
        }
        lappend measures "if abs(vctl_now - vctl_before) < $drift" "if abs(vloop_now - vloop_before) < $drift" \
            "let held = 1" end end
        if {$first} {
            lappend lines {*}$measures
            set first 0
        } else {
            lappend lines "if held = 0" "delete all" "stop when time > [format %.6g $checkpoint]" resume \
                {*}$measures end
        }
    }
    lappend lines "if held = 0" "delete all" resume end
    return $lines
}

# Lock tx_dll alone at a corner and give its control and loop-capacitor voltages
# Benches that place tx_dll start their decks with .ic on vctl and xdll.vloop at these values. The
# lock is made once for all the benches of a signoff run at one corner, from the same tx_dll and
# bias_gen, and lies in the run's shared folder. A run outside signoff locks in the given folder.
proc dll::lock {folder header netlist supply {rate 0}} {
    variable root
    if {![info exists ::env(SIGNOFF_DIR)]} {
        set result [lock_alone $header $netlist $supply $rate $folder]
    } else {
        set cells [bench::subcircuits [read_text $netlist] {tx_dll bias_gen}]
        set files [lmap path {benches/dll.sp scripts/dll_lock.tcl scripts/bench.tcl scripts/measure.tcl} {
            file join $root $path
        }]
        set result [bench::share [expr {$rate ? "dll_lock_2g" : "dll_lock"}] [concat [list $header] $files] \
            [list $cells "supply $supply" "rate $rate"] {vctl vloop} [list dll::lock_alone $header $netlist $supply $rate]]
    }
    foreach key {vctl vloop} {
        measure::number [dict get $result $key] lock
    }
    say [format "start at lock: vctl %.4f V, loop capacitor %.4f V" [dict get $result vctl] [dict get $result vloop]]
    return [dict create vctl [dict get $result vctl] vloop [dict get $result vloop]]
}

# Lock tx_dll in a folder
proc dll::lock_alone {header netlist supply rate folder} {
    variable release
    variable checkpoints
    file mkdir $folder
    set name [expr {$rate ? "lock_2g" : "lock"}]
    set deck [write_deck $folder $name $header $netlist $supply fast $rate [checkpoint_lines $rate]]
    bench::run_ngspice $deck [file join $folder $name.log] dll_run_complete
    set table [read_waves [file join $folder $name.waves.txt]]
    set end [lindex [dict get $table time] end]
    if {$end < [lindex $checkpoints 0]} {
        error "lock: the waves of $name end at $end s, before the first checkpoint at [lindex $checkpoints 0] s"
    }
    set result [figures $table $supply $rate $release]
    if {[dict get $result periods] != 1} {
        error "lock: the replica holds [dict get $result periods] periods"
    }
    say [format "locked in %.1f ns, vctl %.4f V, loop capacitor %.4f V, run ended at %.0f ns" \
        [expr {[dict get $result lock_time] * 1e9}] [dict get $result vctl] [dict get $result vloop] [expr {$end * 1e9}]]
    return [dict create vctl [dict get $result vctl] vloop [dict get $result vloop]]
}
