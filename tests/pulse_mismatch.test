# Tests of the pulse mismatch measurements

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts pulse_mismatch.tcl]

# Lock point of the replica
test lock-known {a delay of 1300 and 1200 ps at 0.87 and 0.93 V holds 1250 ps at 0.90 V} -body {
    format %.4f [mismatch::lock_point {0.87 0.93} {1300e-12 1200e-12} 1.25e-9]
} -result 0.9000

test lock-near-slow {a period nearer the slow delay locks nearer the lower voltage} -body {
    format %.4f [mismatch::lock_point {0.87 0.93} {1260e-12 1160e-12} 1.25e-9]
} -result 0.8760

test lock-double-slope {half the delay change for the same voltages doubles the distance from the lower voltage} -body {
    format %.4f [mismatch::lock_point {0.87 0.93} {1275e-12 1225e-12} 1.25e-9]
} -result 0.9000

test lock-backwards {a delay that rises with vctl fails} -body {
    mismatch::lock_point {0.87 0.93} {1200e-12 1300e-12} 1.25e-9
} -returnCodes error -result {lock_point: the replica's delay does not fall from 1200.0 ps to 1300.0 ps as vctl rises}

test lock-voltages {control voltages that do not rise fail} -body {
    mismatch::lock_point {0.93 0.87} {1300e-12 1200e-12} 1.25e-9
} -returnCodes error -result {lock_point: control voltages 0.93 and 0.87 are not rising}

test lock-far {a lock far outside the two voltages fails} -body {
    mismatch::lock_point {0.87 0.93} {1600e-12 1590e-12} 1.25e-9
} -returnCodes error -match glob -result {lock_point: the lock at * V lies far outside 0.870 to 0.930 V}

test lock-garbled {a delay that is not a number fails} -body {
    mismatch::lock_point {0.87 0.93} {1300e-12 1.2ns} 1.25e-9
} -returnCodes error -result {lock_point: '1.2ns' is not a number}

# Replica delays from the taps' waves
# Each tap rises 60 ps after the one before it at 0.87 V and 56 ps after it at 0.93 V, once a period.
proc replica_table {} {
    set times {}
    set columns {tap1 tap5 tap9 tap13 tap17 tap21}
    foreach column $columns {
        set waves($column) {}
    }
    for {set n 0} {$n <= 20000} {incr n} {
        set t [expr {$n * 2e-12}]
        lappend times $t
        set spacing [expr {$t < 20e-9 ? 60e-12 : 56e-12}]
        set k 0
        foreach column $columns {
            set local [expr {fmod($t - 0.3e-9 - $k * $spacing + 100 * 1.25e-9, 1.25e-9)}]
            lappend waves($column) [expr {$local < 0.625e-9 ? 1.8 : 0.0}]
            incr k
        }
    }
    set table [dict create time $times]
    foreach column $columns {
        dict set table $column $waves($column)
    }
    return $table
}

test replica-known {taps 60 and 56 ps apart read 300 and 280 ps over the replica} -body {
    lmap delay [mismatch::replica_delays [replica_table] 1.8] {format %.0f [expr {$delay * 1e12}]}
} -result {300 280}

cleanupTests
