# Bench helpers shared by the drivers

namespace eval bench {
    namespace export environment_value read_text write_text cpu_seconds fill_template require_cells default_taps tap_levels
    variable script [file normalize [info script]]
}

proc bench::environment_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc bench::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Count CPU seconds so far, simulators included
proc bench::cpu_seconds {} {
    set handle [open /proc/self/stat]
    set fields [lrange [split [string trim [read $handle]]] 13 16]
    close $handle
    return [expr {[tcl::mathop::+ {*}$fields] / 100.0}]
}

# Fill the template's placeholders and refuse any that stay open
proc bench::fill_template {text values} {
    set pairs {}
    dict for {name value} $values {
        lappend pairs "@$name@" $value
    }
    set filled [string map $pairs $text]
    if {[regexp {@[A-Z]+@} $filled open]} {
        error "placeholder $open has no value"
    }
    return $filled
}

# Run ngspice in batch mode and refuse a crash, an error or a run that did not reach its marker
proc bench::run_ngspice {deck log marker} {
    set status [catch {exec ngspice -b $deck 2>@1} output]
    write_text $log $output
    if {$status} {
        error "ngspice failed on $deck, see $log"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|\merror:|aborted|timestep too small|singular matrix|no such vector|no such command|unknown subckt|could not find|undefined parameter|unable to open|measure.*failed} $line]} {
            error "ngspice reported \"[string trim $line]\", see $log"
        }
    }
    if {![regexp -line "^${marker}\\s*\$" $output]} {
        error "the run did not finish, see $log"
    }
    return $output
}

# Run decks side by side, each in its own ngspice, and refuse the lot if any run failed
# Each run is a {deck log marker} list. A child tclsh runs each deck through bench::run_ngspice, so
# that every run meets the same checks as a run alone.
proc bench::run_side_by_side {runs} {
    variable script
    set children {}
    foreach run $runs {
        if {[llength $run] != 3} {
            error "run_side_by_side: run '$run' is not a {deck log marker} list"
        }
        lassign $run deck log marker
        set text [format {source %s
if {[catch {bench::run_ngspice %s %s %s} message]} {
    puts $message
    exit 1
}} [list $script] [list $deck] [list $log] [list $marker]]
        lappend children [open |[list [info nameofexecutable] << $text 2>@1]]
    }
    set failures {}
    foreach child $children run $runs {
        set output [string trim [read $child]]
        if {[catch {close $child}] || $output ne ""} {
            lappend failures [expr {$output eq "" ? "[lindex $run 0] failed" : $output}]
        }
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
}

# Refuse a netlist that lacks one of the cells, and return its text
proc bench::require_cells {netlist cells} {
    set text [read_text $netlist]
    foreach cell $cells {
        if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
            error "no subcircuit $cell in $netlist"
        }
    }
    return $text
}

# Read the register defaults of the two tap codes, which the model holds
proc bench::default_taps {python} {
    if {[catch {exec $python -c "from model.reicoil_model import DEFAULT_TAPS; print(*DEFAULT_TAPS)" 2>@1} output]} {
        error "the model gave no tap defaults: $output"
    }
    set codes [string trim $output]
    if {[llength $codes] != 2} {
        error "the model's tap defaults '$codes' are not two codes"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < -15 || $code > 15} {
            error "the model's tap default '$code' is outside -15 to 15"
        }
    }
    return $codes
}

# Static register levels of the two tap codes
# A code of -15 to 15 is a sign and a 4-bit size. The sign line high sends the tap against the
# polarity of the main pulse of the edge that it follows.
proc bench::tap_levels {codes supply} {
    if {[llength $codes] != 2} {
        error "tap_levels: '$codes' is not two codes"
    }
    set lines {}
    foreach tap {1 2} code $codes {
        if {![string is integer -strict $code] || $code < -15 || $code > 15} {
            error "tap_levels: code '$code' is outside -15 to 15"
        }
        set levels [list s [expr {$code < 0}]]
        foreach bit {3 2 1 0} {
            lappend levels $bit [expr {(abs($code) >> $bit) & 1}]
        }
        foreach {bit level} $levels {
            lappend lines [format "v_tap%d_%s tap%d_%s_source 0 dc %g\nr_tap%d_%s tap%d_%s_source tap%d_%s 1k" \
                $tap $bit $tap $bit [expr {$level * $supply}] $tap $bit $tap $bit $tap $bit]
        }
    }
    return [join $lines \n]
}
