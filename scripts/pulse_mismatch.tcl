# Pulse mismatch testbench
source [file join [file dirname [file normalize [info script]]] pulse.tcl]

namespace eval mismatch {
    namespace import ::bench::*
    variable period 1.25e-9
    variable edge 40e-12

    # Control voltages of the open-loop replica runs, either side of the lock at every corner
    variable controls {0.87 0.93}

    # Each control voltage is held for 16 periods, and the replica's delay is the mean of the last eight
    variable hold 20e-9

    # Launch of the shaper's rising and falling edge
    variable launches {2e-9 6e-9}
    variable stop 10e-9
}

# Report progress
proc mismatch::say {message} {
    puts "pulse_mismatch: $message"
    flush stdout
}

# Control voltage at which the replica holds one period, from its delay at two control voltages
# The delay falls as vctl rises, and between the two points it is taken as a straight line.
proc mismatch::lock_point {controls delays period} {
    lassign $controls low high
    lassign $delays slow fast
    foreach value [concat $controls $delays] {
        measure::number $value lock_point
    }
    if {$high <= $low} {
        error "lock_point: control voltages $low and $high are not rising"
    }
    if {$fast >= $slow} {
        error [format "lock_point: the replica's delay does not fall from %.1f ps to %.1f ps as vctl rises" \
            [expr {$slow * 1e12}] [expr {$fast * 1e12}]]
    }
    set control [expr {$low + ($period - $slow) * ($high - $low) / ($fast - $slow)}]
    set margin [expr {$high - $low}]
    if {$control < $low - $margin || $control > $high + $margin} {
        error [format "lock_point: the lock at %.4f V lies far outside %.3f to %.3f V" $control $low $high]
    }
    return $control
}

# Replica delay at each control voltage of the open-loop run
proc mismatch::replica_delays {table supply} {
    variable period
    variable hold
    variable controls
    set times [dict get $table time]
    set waves [lmap tap {tap1 tap5 tap9 tap13 tap17 tap21} {dict get $table $tap}]
    set found [dll::replica_delays $times $waves [expr {$supply / 2}] [expr {2 * $period}]]
    set delays {}
    set index 0
    foreach control $controls {
        set from [expr {$index * $hold + $hold / 2}]
        set to [expr {($index + 1) * $hold}]
        set inside [lmap pair $found {
            expr {[lindex $pair 0] >= $from && [lindex $pair 0] + [lindex $pair 1] <= $to ? [lindex $pair 1] : [continue]}
        }]
        if {[llength $inside] < 4} {
            error [format "replica_delays: %d edges passed the replica at %.3f V, fewer than four" [llength $inside] $control]
        }
        lappend delays [expr {[tcl::mathop::+ {*}$inside] / [llength $inside]}]
        incr index
    }
    return $delays
}

proc mismatch::main {} {
    variable period
    variable edge
    variable controls
    variable hold
    variable launches
    variable stop

    set root [pwd]
    set folder [environment_value SIGNOFF_DIR]
    set header [environment_value SIGNOFF_HEADER]
    set netlist [environment_value SIGNOFF_NETLIST]
    set supply [measure::number [environment_value SIGNOFF_VDD] SIGNOFF_VDD]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : "none"}]
    say "corner [environment_value SIGNOFF_CORNER] at $supply V, seed $seed"
    bench::require_cells $netlist {tx_pulse tx_bridge tx_dll bias_gen rx_bias}
    set channel [file join $root channel channel.spice]
    read_text $channel
    file mkdir $folder

    # Hold vctl at each control voltage in turn and follow clk through the replica
    set steps {}
    set index 0
    foreach control $controls {
        lappend steps [format %.6g [expr {$index * $hold + ($index ? 0.1e-9 : 0)}]] $control \
            [format %.6g [expr {($index + 1) * $hold}]] $control
        incr index
    }
    set waves [file join $folder replica.waves.txt]
    file delete $waves
    set deck [file join $folder replica.sp]
    write_text $deck [join [list "pulse mismatch replica" ".include \"$header\"" ".include \"$netlist\"" \
        "vsupply vdd 0 $supply" "xbias ibias_tx bias_spare bias_clock_spare vdd 0 bias_gen" \
        [format "vclock clk 0 pulse(0 %g 0.5n %g %g %g %g)" $supply $edge $edge [expr {$period / 2 - $edge}] $period] \
        "xdll clk 0 0 ibias_tx vctl lock vdd 0 tx_dll" \
        "vcontrol vctl 0 pwl([join $steps { }])" \
        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" "option klu" \
        "save v(xdll.tap1) v(xdll.tap5) v(xdll.tap9) v(xdll.tap13) v(xdll.tap17) v(xdll.tap21)" \
        [format "tran 5p %.6g" [expr {[llength $controls] * $hold}]] \
        {*}[lmap tap {tap1 tap5 tap9 tap13 tap17 tap21} {format "let %s = v(xdll.%s)" $tap $tap}] \
        "wrdata $waves tap1 tap5 tap9 tap13 tap17 tap21" "echo pulse_run_complete" .endc .end] \n]
    bench::run_ngspice $deck [file join $folder replica.log] pulse_run_complete
    set table [measure::read_waves $waves {time tap1 tap5 tap9 tap13 tap17 tap21}]
    set delays [replica_delays $table $supply]
    set control [lock_point $controls $delays $period]
    say [format "replica delay %s ps at %s V, one period at vctl %.4f V" \
        [join [lmap delay $delays {format %.1f [expr {$delay * 1e12}]}] { }] [join $controls { }] $control]

    # Send one rising and one falling edge through the shaper and bridge at that control voltage
    lassign $launches rise fall
    set windows {p1 p2 p3 p4 n1 n2 n3 n4}
    set inputs [concat $windows [lrepeat 26 0]]
    set waves [file join $folder pulse.waves.txt]
    file delete $waves
    set deck [file join $folder pulse.sp]
    write_text $deck [join [list "pulse mismatch shaper" ".include \"$header\"" ".include \"$netlist\"" \
        ".include \"$channel\"" \
        "vsupply vdd 0 $supply" "xbias ibias_tx bias_spare bias_clock_spare vdd 0 bias_gen" \
        "vcontrol vctl 0 [format %.6g $control]" \
        [format "vdata data_source 0 pwl(0 0 %g 0 %g %g %g %g %g 0)" $rise [expr {$rise + $edge}] $supply \
            $fall $supply [expr {$fall + $edge}]] \
        "rdata data_source d 200" \
        "xshaper d vctl p1 p2 p3 p4 n1 n2 n3 n4 vdd 0 tx_pulse" \
        "xbridge [join $inputs { }] ibias_tx coil_p coil_n vdd 0 tx_bridge" \
        "vcoil coil_p tx_p 0" "xlink tx_p coil_n rx_p rx_n channel_link" "xend rx_p rx_n vcm vdd 0 rx_bias" \
        .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=10" "option klu" \
        "save i(vcoil) [join [lmap window $windows {format v(%s) $window}] { }]" [format "tran 2p %.6g 0 10p" $stop] \
        "let coil = i(vcoil)" {*}[lmap window $windows {format "let w%s = v(%s)" $window $window}] \
        "linearize coil [join [lmap window $windows {format w%s $window}] { }]" \
        "wrdata $waves coil [join [lmap window $windows {format w%s $window}] { }]" "echo pulse_run_complete" .endc .end] \n]
    bench::run_ngspice $deck [file join $folder pulse.log] pulse_run_complete
    set table [measure::read_waves $waves [concat time coil [lmap window $windows {format w%s $window}]]]

    # Report when each window opens and closes after its edge
    foreach side {p n} launch $launches {
        set spans {}
        foreach k {1 2 3 4} {
            set wave [dict get $table w$side$k]
            set open [lindex [measure::crossings [dict get $table time] $wave [expr {$supply / 2}] rise] 0]
            set close [lindex [measure::crossings [dict get $table time] $wave [expr {$supply / 2}] fall] 0]
            if {$open eq {} || $close eq {}} {
                error "window $side$k did not open and close"
            }
            lappend spans [format "%.1f-%.1f" [expr {($open - $launch) * 1e12}] [expr {($close - $launch) * 1e12}]]
        }
        say "windows $side: $spans ps after the edge"
    }
    set times [dict get $table time]
    set coil [dict get $table coil]

    # Measure each pulse in the 3 ns after its edge
    foreach name {pos neg} sign {1 -1} launch $launches {
        set shape [pulse::shape $times $coil $sign $launch [expr {$launch + 3e-9}]]
        say [format "%s pulse: peak %.2f mA, rise %.1f ps, fall %.1f ps" $name [expr {[dict get $shape peak] * 1e3}] \
            [expr {[dict get $shape rise] * 1e12}] [expr {[dict get $shape fall] * 1e12}]]
        puts [format "rise_%s_ps = %.2f" $name [expr {[dict get $shape rise] * 1e12}]]
        puts [format "fall_%s_ps = %.2f" $name [expr {[dict get $shape fall] * 1e12}]]
    }
    puts [format "lock_vctl_v = %.4f" $control]
    say [format "done, %.1f CPU seconds" [cpu_seconds]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch mismatch::main message]} {
        puts stderr "pulse_mismatch: $message"
        exit 1
    }
}
