# StrongARM offset bench
source [file join [file dirname [file normalize [info script]]] bench.tcl]
namespace import ::bench::*

# Cut the control section out of a deck, for a deck around another circuit
proc control_section {text} {
    set start [string first "\n.control" $text]
    if {$start < 0} {
        error "no .control section"
    }
    return [string range $text [expr {$start + 1}] end]
}

# Run ngspice in batch mode and refuse a crash or any error it prints
proc run_ngspice {deck log} {
    set status [catch {exec ngspice -b $deck 2>@1} output]
    write_text $log $output
    if {$status} {
        error "ngspice failed on $deck, see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M|\merror:} $line]} {
            error "ngspice reported \"[string trim $line]\", see $log"
        }
    }
    return $output
}

# Read the search results that the deck echoes, each exactly once
proc parse_search {text} {
    set integers {failure decisions unresolved code searched_code}
    set reals {raw_trip_mv residual_trip_mv searched_trip_mv low_trip_mv high_trip_mv}
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^search (\w+) (.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {$name eq "step"} {
            continue
        }
        if {$name ni [concat $integers $reals]} {
            error "unknown search line: $line"
        }
        if {[dict exists $result $name]} {
            error "search line $name appears twice"
        }
        set value [string trim $value]
        if {$name in $integers} {
            if {![string is integer -strict $value]} {
                error "search $name is not an integer: \"$value\""
            }
        } elseif {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "search $name is not a number: \"$value\""
        }
        dict set result $name $value
    }
    foreach name [concat $integers $reals] {
        if {![dict exists $result $name]} {
            error "search line $name is missing"
        }
    }
    return $result
}

# Turn the trip points into the bench figures
proc offset_figures {search} {
    set failure [dict get $search failure]
    if {$failure != 0} {
        set reasons {
            1 "a measure of the outputs failed"
            2 "the supply differs from the corner"
            3 "out_p and out_n ended equal"
            4 "the latch holds another decision than the comparator made"
            5 "the lowest input already decides high"
            6 "the highest input still decides low"
        }
        set reason [expr {[dict exists $reasons $failure] ? [dict get $reasons $failure] : "unknown"}]
        error "search failed with code $failure: $reason"
    }
    set code [dict get $search code]
    if {$code < -128 || $code > 127} {
        error "trim code $code is outside -128 to 127"
    }
    set raw [dict get $search raw_trip_mv]
    set low [dict get $search low_trip_mv]
    set high [dict get $search high_trip_mv]
    set lsb [expr {($high - $low)/255.0}]
    if {$lsb <= 0} {
        error "the trip point does not rise with the code (lsb $lsb mV)"
    }
    dict set figures raw_mv [expr {abs($raw)}]
    dict set figures residual_mv [expr {abs([dict get $search residual_trip_mv])}]
    dict set figures lsb_mv $lsb
    dict set figures range_mv [expr {min($high - $raw, $raw - $low)}]
    dict set figures trim_code $code
    return $figures
}

proc print_figures {figures} {
    dict for {name value} $figures {
        if {$name eq "trim_code"} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.4f" $name $value]
        }
    }
}

proc main {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set folder [environment_value SIGNOFF_DIR]
    set header [environment_value SIGNOFF_HEADER]
    set netlist [environment_value SIGNOFF_NETLIST]
    set supply [environment_value SIGNOFF_VDD]
    set corner [environment_value SIGNOFF_CORNER]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : "none"}]
    puts "offset: corner $corner, seed $seed"

    # Check the cells before simulating them
    set cells [bench::require_cells $netlist {rx_strongarm rx_srlatch}]

    # Write the deck
    set template [read_text [file join $root benches offset.sp]]
    set deck [file join $folder offset.sp]
    write_text $deck [fill_template $template [dict create HEADER $header NETLIST $netlist SUPPLY $supply]]
    puts "offset: deck written to $deck"

    # Search the trip point, the code and the code's end points
    puts "offset: running ngspice"
    set output [run_ngspice $deck [file join $folder offset.log]]
    set search [parse_search $output]
    puts "offset: [dict get $search decisions] decisions, [dict get $search unresolved] not resolved at the read time"
    puts [format "offset: the search ended at code %d (%.3f mV), the bench kept code %d (%.3f mV)" \
        [dict get $search searched_code] [dict get $search searched_trip_mv] \
        [dict get $search code] [dict get $search residual_trip_mv]]
    print_figures [offset_figures $search]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "offset: $message"
        exit 1
    }
}
