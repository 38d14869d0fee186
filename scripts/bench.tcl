# Bench helpers shared by the drivers

namespace eval bench {
    namespace export environment_value read_text write_text cpu_seconds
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
