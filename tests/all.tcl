# Own tests of the measurement code
set folder [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $folder *.test]]
if {![llength $files]} {
    puts stderr "tests: no test file in $folder"
    exit 1
}

# Run each file in its own interpreter and read its summary line
set failed {}
foreach file $files {
    set name [file tail $file]
    puts "tests: $name"
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failures]} {
        lappend failed "$name (no summary: crashed or never ran its tests)"
    } elseif {$status || $failures || $skipped || $total == 0 || $passed != $total} {
        lappend failed "$name ($passed of $total passed, $skipped skipped)"
    }
}

if {[llength $failed]} {
    puts stderr "tests: failed: [join $failed {, }]"
    exit 1
}
puts "tests: [llength $files] files passed"
