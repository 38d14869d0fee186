# Crosstalk testbench
source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] dll_lock.tcl]

namespace eval crosstalk {
    namespace import ::bench::*
    variable paths {die_die pkg_die die_pkg pkg_pkg}
    variable columns {time victim victim_current aggressor_current}
}

# Report progress
proc crosstalk::say {message} {
    puts "crosstalk: $message"
    flush stdout
}

# Read the coupling of the four paths from the channel row
proc crosstalk::channel_coupling {text} {
    variable paths
    if {![regexp {(?n)^\.subckt\s+channel_row\s[^\n]*(\n\+[^\n]*)*} $text header]} {
        error "channel_coupling: no channel_row subcircuit"
    }
    set coupling [dict create]
    foreach path $paths {
        if {![regexp "\\mk_$path=(\\S+)" $header -> value]} {
            error "channel_coupling: channel_row gives no k_$path"
        }
        dict set coupling $path [measure::number $value channel_coupling]
    }
    return $coupling
}

# Couple neighbour a through one path or all four
# Neighbour a keeps the channel's coupling on the chosen paths, at both ends, and its other paths
# are set to zero. Neighbour b stays coupled as in the channel row, so the victim's own channel
# is the same in every run.
proc crosstalk::coupling_lines {coupling path} {
    variable paths
    if {$path ne "all" && $path ni $paths} {
        error "coupling_lines: no path '$path' among $paths and all"
    }
    set lines {}
    foreach end {tx rx} {
        foreach each $paths {
            set value [expr {$path in [list all $each] ? [dict get $coupling $each] : 0}]
            lappend lines "alter @k.xrow.k_a_${end}_$each\[k\] = $value"
        }
    }
    return $lines
}

# Drive a data input, then change its waveform between runs
proc crosstalk::source_lines {net points} {
    return "v_$net ${net}_source 0 pwl([join $points { }])\nr_$net ${net}_source $net 200"
}
proc crosstalk::alter_line {net points} {
    return "alter @v_$net\[pwl\] = \[ [join $points { }] \]"
}

# Refuse a failed simulation
proc crosstalk::check_log {name text} {
    foreach pattern {
        {(?i)^\s*error.*$}
        {(?i)^.*timestep too small.*$}
        {(?i)^.*simulation aborted.*$}
        {(?i)^.*could not find.*$}
        {(?i)^.*unknown subckt.*$}
        {(?i)^.*no such vector.*$}
        {(?i)^.*singular matrix.*$}
    } {
        if {[regexp -line $pattern $text line]} {
            error "$name: ngspice reported '[string trim $line]'"
        }
    }
    if {![regexp -line {^crosstalk_run_complete} $text]} {
        error "$name: the run did not finish"
    }
}

# Read a run's waves
proc crosstalk::read_waves {path} {
    variable columns
    set table [measure::read_columns $path]
    foreach name $columns {
        measure::column $table $name
    }
    return $table
}

# Check a window
proc crosstalk::window {times from to what} {
    measure::number $from $what
    measure::number $to $what
    if {[llength $times] < 2} {
        error "$what: fewer than two samples"
    }
    if {$to <= $from} {
        error "$what: window $from to $to is empty"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "$what: window $from to $to leaves the run, [lindex $times 0] to [lindex $times end]"
    }
}

# Average over a window
proc crosstalk::mean {times values from to} {
    window $times $from $to mean
    return [expr {[measure::integral $times $values $from $to] / ($to - $from)}]
}

# Find the first lobe
# The first lobe starts where the waveform first passes half its largest excursion and ends
# where it falls back under a tenth of it. It must be positive, so a pulse of the wrong sign
# fails here instead of yielding its second lobe.
proc crosstalk::first_lobe {times values baseline from to} {
    if {[llength $times] != [llength $values]} {
        error "first_lobe: [llength $times] times against [llength $values] values"
    }
    window $times $from $to first_lobe
    measure::number $baseline first_lobe
    set inside {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            lappend inside $time [expr {[measure::number $value first_lobe] - $baseline}]
        }
    }
    if {[llength $inside] < 6} {
        error "first_lobe: fewer than three samples from $from to $to"
    }
    set swing 0.0
    foreach {time deviation} $inside {
        set swing [expr {max($swing, abs($deviation))}]
    }
    if {$swing == 0.0} {
        error "first_lobe: the waveform is flat from $from to $to"
    }
    set peak {}
    foreach {time deviation} $inside {
        if {$peak eq {}} {
            if {abs($deviation) >= 0.5 * $swing} {
                if {$deviation < 0} {
                    error "first_lobe: the first lobe is negative, so the pulse has the wrong sign"
                }
                set peak [list $deviation $time]
            }
        } elseif {$deviation < 0.1 * $swing} {
            return $peak
        } elseif {$deviation > [lindex $peak 0]} {
            set peak [list $deviation $time]
        }
    }
    error "first_lobe: the first lobe is still open at $to"
}

# Find the span of a lobe above half its height
# Its centre, midway between the two crossings, is where the strobe is placed. A few ps of
# numerical noise move the flat top of a lobe, and so its peak time, far more than its crossings.
proc crosstalk::lobe_span {times values baseline peak peak_time} {
    foreach value [list $baseline $peak $peak_time] {
        measure::number $value lobe_span
    }
    if {$peak <= 0} {
        error "lobe_span: peak $peak is not positive"
    }
    set level [expr {$baseline + 0.5 * $peak}]
    set rises [lmap time [measure::crossings $times $values $level rise] {
        expr {$time <= $peak_time ? $time : [continue]}
    }]
    set falls [lmap time [measure::crossings $times $values $level fall] {
        expr {$time >= $peak_time ? $time : [continue]}
    }]
    if {![llength $rises] || ![llength $falls]} {
        error "lobe_span: the lobe at $peak_time does not pass half its height on both sides"
    }
    return [list [lindex $rises end] [lindex $falls 0]]
}

# Find where a level is reached
proc crosstalk::first_above {times values level} {
    measure::number $level first_above
    if {$level <= 0} {
        error "first_above: level $level is not positive"
    }
    foreach time $times value $values {
        if {abs([measure::number $value first_above]) >= $level} {
            return $time
        }
    }
    error "first_above: the waveform never reaches $level"
}

# Find the largest magnitude
proc crosstalk::largest {values} {
    if {![llength $values]} {
        error "largest: no values"
    }
    set most 0.0
    foreach value $values {
        set most [expr {max($most, abs([measure::number $value largest]))}]
    }
    return $most
}

# Check that a transmitter stayed quiet
# Coupling alone drives about 0.1 mA into a quiet coil, while a pulse carries about 20 mA.
proc crosstalk::quiet {what values reference} {
    measure::number $reference quiet
    if {$reference <= 0} {
        error "quiet: reference $reference is not positive"
    }
    set most [largest $values]
    if {$most > 0.1 * $reference} {
        error [format "%s: %.2f mA in the coil of a quiet transmitter, over a tenth of %.2f mA" \
            $what [expr {1e3 * $most}] [expr {1e3 * $reference}]]
    }
    return $most
}

# Count pulses beyond a level
proc crosstalk::pulse_count {times values level from to} {
    window $times $from $to pulse_count
    if {$level <= 0} {
        error "pulse_count: level $level is not positive"
    }
    set crossings [concat \
        [measure::crossings $times $values $level rise] \
        [measure::crossings $times $values [expr {-$level}] fall]]
    set count 0
    foreach crossing $crossings {
        if {$crossing >= $from && $crossing < $to} {
            incr count
        }
    }
    return $count
}

# Find the steady state of a toggling aggressor
# The window opens settle UIs after the first pulse and half a UI off the pulses, so that none of
# them sits on its edge, and it must hold one pulse in every UI.
proc crosstalk::steady_window {times current ui settle steady} {
    measure::number $ui steady_window
    set level [expr {0.5 * [largest $current]}]
    set from [expr {[first_above $times $current $level] + ($settle + 0.5) * $ui}]
    set to [expr {$from + $steady * $ui}]
    if {$to > [lindex $times end]} {
        error [format "steady_window: the steady state ends at %.3f ns, after the run" [expr {1e9 * $to}]]
    }
    set pulses [pulse_count $times $current $level $from $to]
    if {$pulses != $steady} {
        error "steady_window: $pulses pulses in $steady UIs, so the aggressor does not toggle every UI"
    }
    return [list $from $to $level]
}

# List the strobe instants
proc crosstalk::strobe_instants {strobe ui from to} {
    measure::number $strobe strobe_instants
    measure::number $ui strobe_instants
    if {$ui <= 0} {
        error "strobe_instants: UI $ui is not positive"
    }
    set first [expr {int(ceil(($from - $strobe) / $ui))}]
    set last [expr {int(floor(($to - $strobe) / $ui))}]
    if {$last < $first} {
        error "strobe_instants: no strobe from $from to $to"
    }
    set instants {}
    for {set n $first} {$n <= $last} {incr n} {
        lappend instants [expr {$strobe + $n * $ui}]
    }
    return $instants
}

# Find the worst strobe sample
proc crosstalk::worst_at {times values baseline instants} {
    if {![llength $instants]} {
        error "worst_at: no instants"
    }
    measure::number $baseline worst_at
    set worst {}
    foreach instant $instants value [measure::sample $times $values $instants] {
        set deviation [expr {$value - $baseline}]
        if {$worst eq {} || abs($deviation) > abs([lindex $worst 0])} {
            set worst [list $deviation $instant]
        }
    }
    return $worst
}

# Find the largest deviation in a window
proc crosstalk::largest_between {times values baseline from to} {
    window $times $from $to largest_between
    measure::number $baseline largest_between
    set worst {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        set deviation [expr {[measure::number $value largest_between] - $baseline}]
        if {$worst eq {} || abs($deviation) > abs([lindex $worst 0])} {
            set worst [list $deviation $time]
        }
    }
    if {$worst eq {}} {
        error "largest_between: no sample from $from to $to"
    }
    return $worst
}

# Express in percent of the peak
proc crosstalk::share_pct {deviation peak} {
    measure::number $deviation share_pct
    measure::number $peak share_pct
    if {$peak <= 0} {
        error "share_pct: victim peak $peak is not positive"
    }
    return [expr {100.0 * abs($deviation) / $peak}]
}

# Start the held latch of every serialiser stage of each lane at 0
# That latch holds while its clock is low, so at the operating point it can come up at 1 and send a
# pulse at the first word, which would still ring on the victim when the aggressor is measured.
proc crosstalk::latch_starts {text lanes} {
    if {![regexp -nocase {\n\.subckt tx_lane\s.*?\n\.ends} $text body]} {
        error "latch_starts: no tx_lane subcircuit"
    }
    set stages [regexp -all -inline -line -nocase {^x\S+(?=\s.*\stx_mux2\s*$)} $body]
    if {[llength $stages] < 7} {
        error "latch_starts: only [llength $stages] serialiser stages in tx_lane"
    }
    set nodes {}
    foreach lane $lanes {
        foreach stage $stages {
            lappend nodes "v($lane.[string tolower $stage].late_d1)=0"
        }
    }
    return ".ic [join $nodes { }]"
}

# Write a deck
proc crosstalk::write_deck {template folder name fields} {
    set handle [open $template]
    set template [read $handle]
    close $handle
    set deck [string map $fields $template]
    if {[regexp {@[A-Z]+@} $deck field]} {
        error "$name: the deck template keeps $field"
    }
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    return $path
}

# Run a deck, reporting each finished run as it comes
proc crosstalk::run_deck {folder name} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    file delete $log
    say "ngspice -b $name.sp"
    set start [clock milliseconds]
    set output [open $log w]
    set input [open [list | ngspice -b $deck 2>@1]]
    while {[gets $input line] >= 0} {
        puts $output $line
        if {[regexp {^crosstalk_run_done (\S+)} $line -> run]} {
            say [format "%s: simulated, %.0f s since the start" $run [expr {([clock milliseconds] - $start) / 1e3}]]
        }
    }
    close $output
    set status [catch {close $input} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {[catch {check_log $name $text} problem]} {
        error "$problem (see $log)"
    }
    if {$status} {
        error "$name: ngspice failed (see $log)\n$message"
    }
    say "$name: done, [format %.1f [cpu_seconds]] CPU seconds"
}

# Run the bench
proc crosstalk::main {} {
    variable paths
    global env

    # Read the corner
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        environment_value $name
    }
    set folder $env(SIGNOFF_DIR)
    set vdd [measure::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set channel [file normalize channel/channel.spice]
    set template [file normalize benches/crosstalk.sp]
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $channel $template netlist/tx_lane.spice] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    file mkdir $folder
    say "corner $env(SIGNOFF_CORNER) at $vdd V"
    set handle [open $channel]
    set coupling [channel_coupling [read $handle]]
    close $handle
    say "channel coupling: [join [lmap path $paths {format "%s %s" $path [dict get $coupling $path]}] {, }]"

    # Take the tap codes from the register defaults, and lock tx_dll alone
    set python [file normalize build/venv/bin/python]
    if {![file executable $python]} {
        error "no Python environment at build/venv (make venv)"
    }
    set taps [default_taps $python]
    say "taps: register defaults [lindex $taps 0] and [lindex $taps 1], from the model"
    set locked [dll::lock [file join $folder dll] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $vdd]
    set start [dll::start_lines [list [dict get $locked vctl] [dict get $locked vloop]] $vdd]
    append start \n [latch_starts [read_text netlist/tx_lane.spice] {xtx_victim xtx_a xtx_b}]

    # Time the clocks, the data and the runs
    # The first word is sampled at the first clk200 rise and leaves from 3 UI after it, so each lane
    # flushes the state of its serialiser's latches at the operating point with its first word.
    set ui 625e-12
    set edge 40e-12
    set phase200 0.6e-9
    set phase400 [expr {$phase200 + 2 * $ui}]
    set phase800 [expr {$phase200 + $ui}]
    set word [expr {8 * $ui}]
    set quiet_from 0.2e-9
    set quiet_to 0.35e-9
    set launch [expr {$phase200 + 11 * $ui}]
    set change [expr {$launch - 0.5 * $ui}]
    set victim_stop [expr {$launch + 2.5e-9}]
    set settle_ui 2
    set steady_ui 2
    set stop [expr {$phase200 + 3 * $ui + 4.4e-9}]
    set runs [concat victim $paths all]

    # Drive the data of each run
    # The victim's inputs step from its first word to its second, which sends one pulse in UI 8,
    # and stay low in the other runs. Neighbour a holds the inputs that lead each pair of UI high
    # and the others low, so it toggles every UI from its first word.
    set step_at [expr {$phase200 + 0.5 * $word}]
    set low [list 0 0 $stop 0]
    set high [list 0 $vdd $stop $vdd]
    set step [list 0 0 $step_at 0 [expr {$step_at + $edge}] $vdd $victim_stop $vdd]
    foreach run $runs {
        if {$run eq "victim"} {
            dict set data $run [dict create victim_first $step victim_second $step \
                aggressor_first $low aggressor_second $low]
            dict set ends $run $victim_stop
        } else {
            dict set data $run [dict create victim_first $low victim_second $low \
                aggressor_first $high aggressor_second $low]
            dict set ends $run $stop
        }
    }
    set stimulus [join [concat [dict values [dict map {net points} [dict get $data victim] {
        source_lines $net $points
    }]] [list [tap_levels $taps $vdd]]] \n]

    # Simulate every run in one session, so that the kit is read once
    # KLU and going straight to gmin stepping cut the operating point of each run from about 6 s
    # to about 1.5 s, because the first Newton attempt never converges.
    set lines [list .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "option klu" "option noopiter" \
        "save v(xrx_victim.sample_p) v(xrx_victim.sample_n) i(l.xrow.l_v_die_tx) i(l.xrow.l_a_die_tx)"]
    foreach run $runs {
        lappend lines "echo crosstalk_run_start $run" \
            {*}[coupling_lines $coupling [expr {$run eq "victim" ? "all" : $run}]]
        dict for {net points} [dict get $data $run] {
            lappend lines [alter_line $net $points]
        }
        file delete [file join $folder $run.waves.txt]
        lappend lines "tran 2p [dict get $ends $run] 0 10p" \
            "let victim = v(xrx_victim.sample_p) - v(xrx_victim.sample_n)" \
            "let victim_current = i(l.xrow.l_v_die_tx)" \
            "let aggressor_current = i(l.xrow.l_a_die_tx)" \
            "linearize victim victim_current aggressor_current" \
            "wrdata [file join $folder $run.waves.txt] victim victim_current aggressor_current" \
            "echo crosstalk_run_done $run"
    }
    lappend lines "echo crosstalk_run_complete" .endc
    write_deck $template $folder crosstalk [list \
        @HEADER@ $env(SIGNOFF_HEADER) @NETLIST@ $env(SIGNOFF_NETLIST) \
        @UPPER@ [join [lmap path [list [file normalize netlist/tx_lane.spice] $channel] {
            format {.include "%s"} $path
        }] \n] \
        @START@ $start \
        @PARAMETERS@ [format ".param ui=%s edge=%s phase200=%s phase400=%s phase800=%s" $ui $edge \
            $phase200 $phase400 $phase800] \
        @STIMULUS@ $stimulus @CONTROL@ [join $lines \n]]
    say "run 1: victim alone, one rising edge in UI 8, neighbours quiet"
    say "runs 2 to 5: victim quiet, neighbour a toggling, each path alone"
    say "run 6: victim quiet, neighbour a toggling, all four paths"
    run_deck $folder crosstalk

    # Find the victim peak and the strobe
    set table [read_waves [file join $folder victim.waves.txt]]
    set times [measure::column $table time]
    set victim [measure::column $table victim]
    set current [measure::column $table victim_current]
    set baseline [mean $times $victim $quiet_from $quiet_to]
    set end [expr {$victim_stop - 0.5 * $ui}]
    lassign [first_lobe $times $victim $baseline $change $end] peak peak_time
    lassign [first_lobe $times $current 0.0 $change $end] current_peak current_time
    quiet "victim run, neighbour a" [measure::column $table aggressor_current] $current_peak
    if {$peak < 5e-3} {
        error "victim: no pulse reached the preamp output"
    }
    lassign [lobe_span $times $victim $baseline $peak $peak_time] lobe_rise lobe_fall
    set strobe [expr {0.5 * ($lobe_rise + $lobe_fall)}]
    set half_span [expr {0.5 * ($lobe_fall - $lobe_rise)}]
    say [format "victim: %.1f mA coil current peak at %.3f ns, first-lobe peak %.2f mV at %.3f ns (%.0f ps later)" \
        [expr {1e3 * $current_peak}] [expr {1e9 * $current_time}] [expr {1e3 * $peak}] \
        [expr {1e9 * $peak_time}] [expr {1e12 * ($peak_time - $current_time)}]]
    say [format "victim: strobe at the lobe centre, %.3f ns, %.0f ps after a clk800 rising edge,\
        lobe above half height for %.0f ps, baseline %.3f mV" [expr {1e9 * $strobe}] \
        [expr {1e12 * fmod($strobe - $phase800, 2 * $ui)}] [expr {2e12 * $half_span}] [expr {1e3 * $baseline}]]

    # Read the aggressor runs
    set shares [dict create]
    foreach run [concat $paths all] {
        set table [read_waves [file join $folder $run.waves.txt]]
        set times [measure::column $table time]
        set victim [measure::column $table victim]
        set current [measure::column $table aggressor_current]
        set baseline [mean $times $victim $quiet_from $quiet_to]
        set induced [quiet "$run run, victim" [measure::column $table victim_current] [largest $current]]

        # Sample the victim at its strobe in the steady state
        if {[catch {steady_window $times $current $ui $settle_ui $steady_ui} window]} {
            error "$run: $window"
        }
        lassign $window from to level
        set instants [strobe_instants $strobe $ui $from $to]
        lassign [worst_at $times $victim $baseline $instants] deviation time
        set share [share_pct $deviation $peak]
        dict set shares $run $share
        set across {}
        foreach instant $instants {
            set near [largest_between $times $victim $baseline \
                [expr {$instant - $half_span}] [expr {$instant + $half_span}]]
            if {$across eq {} || abs([lindex $near 0]) > abs([lindex $across 0])} {
                set across $near
            }
        }
        lassign $across nearby nearby_time
        dict set lobe_shares $run [share_pct $nearby $peak]
        dict set waves $run [list $times $victim $baseline]
        dict set worst $run [list $deviation $time]
        say [format "%s: pulses of %.1f mA every UI, %.2f mA induced in the victim coil,\
            largest at the strobe %+.3f mV at %.3f ns, %.2f %% of the peak" $run [expr {2e3 * $level}] \
            [expr {1e3 * $induced}] [expr {1e3 * $deviation}] [expr {1e9 * $time}] $share]
        say [format "%s: largest across the victim lobe %+.3f mV at %.3f ns, %.2f %% of the peak" \
            $run [expr {1e3 * $nearby}] [expr {1e9 * $nearby_time}] [dict get $lobe_shares $run]]
    }

    # Add the paths at the strobe where all four are worst
    lassign [dict get $worst all] total instant
    set parts {}
    foreach path $paths {
        lassign [dict get $waves $path] times victim baseline
        lappend parts [lindex [worst_at $times $victim $baseline [list $instant]] 0]
    }
    say [format "paths added at %.3f ns: %s = %+.3f mV, against %+.3f mV with all four" \
        [expr {1e9 * $instant}] [join [lmap part $parts {format %+.3f [expr {1e3 * $part}]}] { }] \
        [expr {1e3 * [tcl::mathop::+ {*}$parts]}] [expr {1e3 * $total}]]

    # Print the figures
    foreach path $paths {
        puts [format "%s_pct = %.3f" $path [dict get $shares $path]]
    }
    puts [format "aggressor_pct = %.3f" [dict get $shares all]]
    puts [format "path_sum_pct = %.3f" [tcl::mathop::+ {*}[lmap path $paths {dict get $shares $path}]]]
    puts [format "aggressor_lobe_pct = %.3f" [dict get $lobe_shares all]]
    puts [format "victim_peak_mv = %.3f" [expr {1e3 * $peak}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crosstalk::main} message]} {
        puts stderr "crosstalk: $message"
        exit 1
    }
}
