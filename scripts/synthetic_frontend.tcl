# Synthetic front-end file for the logic bench
#
# Usage: tclsh scripts/synthetic_frontend.tcl OUT
# Writes a front end with a plausible first lobe (75 mV peak, about 160 ps above 25 mV), its
# opposite lobe and the package loop's ringing of -5 %, +7 % and -1 % of the peak at +1, +2 and
# +3 UI, a strobe line of 5 ps a code and a replica ring consistent with that line. It stands in
# for the model's files until the model writes them and describes no simulated corner.

source [file join [file dirname [file normalize [info script]]] bench.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]

set ui 625
set step 5
set samples 500
set peak_uv 75000.0
set peak_ps 420.0
# Width above a third of the peak is 2 sigma sqrt(2 ln 3)
set sigma [expr {80.0 / sqrt(2.0 * log(3.0))}]

proc gaussian {t centre sigma} {
    return [expr {exp(-0.5 * (($t - $centre) / $sigma) ** 2)}]
}

# Build the main lobe and the opposite lobe of the coil current's fall
proc base {t} {
    global peak_uv peak_ps sigma
    return [expr {$peak_uv * [gaussian $t $peak_ps $sigma] - 0.45 * $peak_uv * [gaussian $t [expr {$peak_ps + 300.0}] 90.0]}]
}

# Add the ringing so that the cursors at +1, +2 and +3 UI take their values
set cursors {-0.05 0.07 -0.01}
set ringing {}
foreach cursor $cursors index {1 2 3} {
    set t [expr {$peak_ps + $index * $ui}]
    lappend ringing [list $t [expr {$cursor * $peak_uv - [base $t]}]]
}
proc pulse {t} {
    global ringing sigma
    set value [base $t]
    foreach term $ringing {
        lassign $term centre amplitude
        set value [expr {$value + $amplitude * [gaussian $t $centre $sigma]}]
    }
    return [expr {round($value)}]
}

# Both aggressors toggling: 6 % of the peak each at the victim's peak, same shape
proc xtalk {t} {
    return [expr {round(0.12 * [pulse $t])}]
}

set lines {}
lappend lines "# Synthetic front end, written by scripts/synthetic_frontend.tcl, not from a simulation"
lappend lines "# The fall mirrors the rise, no pulse is cut short by the next edge, and the toggling wave is"
lappend lines "# the sum of the aggressors' single transitions."
lappend lines "corner synthetic"
lappend lines "ui_ps $ui"
lappend lines "step_ps $step"
lappend lines "pulse_n $samples"
set values {}
set falls {}
set cross {}
for {set k 0} {$k < $samples} {incr k} {
    lappend values [pulse [expr {$k * $step}]]
    lappend falls [expr {-[lindex $values end]}]
    lappend cross [xtalk [expr {$k * $step}]]
}
lappend lines "pulse_uv $values"
lappend lines "fall_uv $falls"
lappend lines "pair_rise_uv [lrepeat $samples 0]"
lappend lines "pair_fall_uv [lrepeat $samples 0]"
lappend lines "xtalk_uv $cross"

# Sum the aggressors' transitions, a rise at the start of the UI and alternating signs each UI before and after
set per_ui [expr {$ui / $step}]
set toggle {}
for {set k 0} {$k < 2 * $per_ui} {incr k} {
    set sum 0
    for {set j -2} {$k + $j * $per_ui < $samples - 1} {incr j} {
        set index [expr {$k + $j * $per_ui}]
        if {$index >= 0} {
            set sum [expr {$sum + ($j % 2 ? -1 : 1) * [lindex $cross $index]}]
        }
    }
    lappend toggle $sum
}
lappend lines "toggle_n [expr {2 * $per_ui}]"
lappend lines "toggle_uv $toggle"
lappend lines "strobe0_ps 120"
lappend lines "pair_skew_ps 0"
set delays {}
for {set code 0} {$code < 256} {incr code} {
    lappend delays [expr {5 * $code}]
}
lappend lines "delay_ps $delays"
lappend lines "noise_uv 1000"
lappend lines "kickback_uv 500"
# The trim LSB puts the threshold code that the logic adds out of reset at 25 mV, as at tt
set threshold_code [bench::package_constant [file join $root rtl reicoil_pkg.sv] THRESHOLD_RESET]
lappend lines "trim_lsb_uv [expr {round(25000.0 / $threshold_code)}]"
lappend lines "trim_min -128"
lappend lines "trim_max 127"
lappend lines "threshold_code $threshold_code"
set offsets {}
for {set index 0} {$index < 32} {incr index} {
    # Spread of about 10 mV, fixed
    lappend offsets [expr {round(10000.0 * sin(1.7 * $index + 0.3))}]
}
lappend lines "offset_uv $offsets"
# Ring of one line: code-0 delay of 100 steps, so R = 100
lappend lines "ring_ps 10000 35500"

if {$argc != 1} {
    puts stderr "usage: tclsh scripts/synthetic_frontend.tcl OUT"
    exit 1
}
set handle [open [lindex $argv 0] w]
puts $handle [join $lines \n]
close $handle
puts "synthetic_frontend: wrote [lindex $argv 0]"
