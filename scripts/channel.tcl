# Channel bench

namespace eval channel {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read rows of exactly width numbers
proc channel::read_rows {path width} {
    if {![file exists $path]} {
        error "no data file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "$path line $number: [llength $values] fields where $width were expected"
        }
        foreach value $values {
            if {![string is double -strict $value] || [catch {expr {$value * 0.0}}]} {
                error "$path line $number: '$value' is not a number"
            }
        }
        lappend rows $values
    }
    if {![llength $rows]} {
        error "$path holds no data"
    }
    return $rows
}

# Convert a load voltage into loss
# A 1 V source behind a matched termination puts 0.5 V on a lossless load, hence the factor 2.
proc channel::loss_db {real imaginary} {
    set transfer [expr {2.0 * hypot($real, $imaginary)}]
    if {$transfer <= 0.0} {
        error "zero transfer, no loss can be read"
    }
    return [expr {-20.0 * log10($transfer)}]
}

# Divide two phasor magnitudes
proc channel::ratio {real imaginary real_reference imaginary_reference} {
    set reference [expr {hypot($real_reference, $imaginary_reference)}]
    if {$reference <= 0.0} {
        error "zero reference current"
    }
    return [expr {hypot($real, $imaginary) / $reference}]
}

# Find the highest point inside a sweep
proc channel::peak {frequencies values} {
    if {[llength $frequencies] != [llength $values] || [llength $values] < 3} {
        error "a peak needs at least three points of equal count"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    if {$best == 0 || $best == [llength $values] - 1} {
        error "the peak lies at the edge of the sweep"
    }
    return [list [lindex $frequencies $best] [lindex $values $best]]
}

# Pick the sweep point at one frequency
proc channel::value_at {frequencies values target} {
    foreach frequency $frequencies value $values {
        if {abs($frequency - $target) <= 1e-6 * $target} {
            return $value
        }
    }
    error "the sweep has no point at $target Hz"
}

# Write the deck, run it and print the figures
proc channel::main {} {
    variable root
    global env

    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build work channel bench]}]
    file mkdir $folder
    set model [file join $root channel channel.spice]
    if {![file exists $model]} {
        error "no channel model at $model"
    }

    # Fill in the deck template
    set handle [open [file join $root benches channel.sp]]
    set deck [string map [list @CHANNEL@ $model] [read $handle]]
    close $handle
    set handle [open [file join $folder channel.sp] w]
    puts -nonewline $handle $deck
    close $handle
    foreach name {trace.txt loop.txt} {
        file delete [file join $folder $name]
    }

    # Run ngspice in the bench folder
    puts "channel: running ngspice in $folder"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b channel.sp >& channel.log} message]
    cd $here
    set handle [open [file join $folder channel.log]]
    set log [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed: $message"
    }
    if {[regexp -line -nocase {^\s*error.*$} $log line]} {
        error "ngspice reported: [string trim $line]"
    }

    # Read the trace loss at 800 MHz
    set row [lindex [read_rows [file join $folder trace.txt] 3] 0]
    lassign $row frequency real imaginary
    if {abs($frequency - 800e6) > 1.0} {
        error "trace.txt is at $frequency Hz, not 800 MHz"
    }
    set loss [loss_db $real $imaginary]

    # Read the package loop resonance
    set frequencies {}
    set ratios {}
    foreach row [read_rows [file join $folder loop.txt] 5] {
        lassign $row frequency loop_real loop_imaginary coil_real coil_imaginary
        lappend frequencies $frequency
        lappend ratios [ratio $loop_real $loop_imaginary $coil_real $coil_imaginary]
    }
    lassign [peak $frequencies $ratios] peak_frequency peak_ratio
    set reference [value_at $frequencies $ratios 800e6]
    puts "channel: loop transfer is |I(RX package coil)| / |I(TX die coil)|, RX die coil on 100 ohm and its pads"
    puts [format "channel: loop ratio %.4f at 800 MHz, %.4f at the peak" $reference $peak_ratio]

    puts [format "loss_800m_db = %.3f" $loss]
    puts [format "loop_peak_ghz = %.4f" [expr {$peak_frequency / 1e9}]]
    puts [format "loop_peaking_db = %.2f" [expr {20.0 * log10($peak_ratio / $reference)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {channel::main} message]} {
        puts stderr "channel: $message"
        exit 1
    }
}
