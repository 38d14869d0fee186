# Netlist one xschem schematic
lassign $argv rcfile schematic netlist

if {![file exists $rcfile]} {
    puts stderr "netlist: no xschemrc at $rcfile"
    exit 1
}

# Give xschem a home folder, which it needs before netlisting
set home [expr {[info exists env(HOME)] && $env(HOME) ne "" ? $env(HOME) : [file normalize build/home]}]
set env(HOME) $home
file mkdir [file join $home .xschem]

set folder [file dirname $netlist]
file mkdir $folder
file delete -force $netlist
puts "netlist: [file tail $schematic] -> $netlist"
if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set top_is_subckt 1; set undo_type memory} \
        -o $folder -N [file tail $netlist] $schematic 2>@1} output]} {
    puts stderr "netlist: xschem failed on $schematic\n$output"
    exit 1
}

# Refuse a netlist with a missing symbol or an open subcircuit
if {![file exists $netlist]} {
    puts stderr "netlist: xschem wrote no netlist for $schematic\n$output"
    exit 1
}
set handle [open $netlist]
set text [read $handle]
close $handle
set name [file rootname [file tail $schematic]]
set problems {}
if {[regexp -line {^.*IS MISSING.*$} $text line]} {
    lappend problems "missing symbol: [string trim $line]"
}
if {![regexp -line -nocase "^\\.subckt $name\\s" $text]} {
    lappend problems "no .subckt $name"
}
if {![regexp -line -nocase {^\.ends} $text]} {
    lappend problems "no .ends"
}
if {[llength $problems]} {
    file delete $netlist
    puts stderr "netlist: $schematic: [join $problems {; }]"
    exit 1
}
