# Tests of the results shared between benches

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set here [file dirname [file normalize [info script]]]
set scripts [file join $here .. scripts]
source [file join $scripts bench.tcl]
namespace import ::bench::*
set cases [file join $here cases]
set scratch [file normalize [file join $here .. build tests share]]

# Start every test in an empty run folder at tt with no seed
proc fresh {{header share_header.spice}} {
    global scratch cases
    file delete -force $scratch
    file mkdir [file join $scratch spec probe tt]
    set ::env(SIGNOFF_DIR) [file join $scratch spec probe tt]
    set ::env(SIGNOFF_HEADER) [file join $cases $header]
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_SEED) ""
    set ::made 0
}

# Count the runs of a command and give a result with its folder
proc make_result {value folder} {
    incr ::made
    return [dict create value $value folder $folder]
}

# Run a script in a child tclsh in the background, its output kept in a file
proc child {script output} {
    global scripts
    set text [format "source %s\n%s" [list [file join $scripts bench.tcl]] $script]
    return [exec [info nameofexecutable] << $text > $output 2>@1 &]
}

# Wait for a file to appear, a limited number of times
proc await {path} {
    for {set attempt 0} {$attempt < 200 && ![file exists $path]} {incr attempt} {
        after 50
    }
    return [file exists $path]
}

# Folder of the only shared result of a name
proc shared_folder {name} {
    lindex [glob -directory [file join $::scratch spec shared] -type d ${name}_tt_*] 0
}

test subcircuits_reached {the tops reach nested cells, continued lines included, and nothing else} -body {
    set text [read_text [file join $cases share_cells.spice]]
    regexp -all -inline -line {^\.subckt \S+} [bench::subcircuits $text {top}]
} -result {{.subckt top} {.subckt inner} {.subckt leaf}}

test subcircuits_missing {a top that the netlist lacks fails} -body {
    bench::subcircuits [read_text [file join $cases share_cells.spice]] {top nocell}
} -returnCodes error -match glob -result {*no subcircuit nocell*}

test netlist_lines {a netlist's comment lines are left out, its other lines kept} -body {
    set lines [split [bench::netlist_lines [file join $cases share_cells.spice]] \n]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^\s*\*}]] [llength [lsearch -all $lines .ends*]]
} -result {{.subckt top in out vdd vss} 0 4}

test digest_content {the digest follows a file's content and every value} -setup {
    fresh
    set path [file join $scratch input.txt]
} -body {
    write_text $path "one"
    set first [bench::digest [list $path] {a}]
    set again [bench::digest [list $path] {a}]
    set value [bench::digest [list $path] {b}]
    write_text $path "two"
    set changed [bench::digest [list $path] {a}]
    list [expr {$first eq $again}] [expr {$first ne $value}] [expr {$first ne $changed}] [string length $first]
} -result {1 1 1 64}

test digest_missing_file {a missing file fails the digest} -setup {
    fresh
} -body {
    bench::digest [list [file join $scratch nofile.txt]] {}
} -returnCodes error -match glob -result {*cannot read*}

test claim_then_take {the first call makes the result, a second takes it without running the command} -setup {
    fresh
} -body {
    set first [bench::share probe {} {x} {value folder} {make_result 42}]
    set second [bench::share probe {} {x} {value folder} {make_result 43}]
    list $::made [dict get $first value] [dict get $second value] \
        [expr {[file dirname [dict get $first folder]] eq [file join $scratch spec shared]}] \
        [file exists [file join [dict get $first folder] done]]
} -result {1 42 42 1 1}

test other_bench_copies {benches with their own copies of the header and a file of the same contents share} -setup {
    fresh
    file copy [file join $cases share_header.spice] [file join $scratch header.spice]
    write_text [file join $scratch one.txt] "cells"
    write_text [file join $scratch two.txt] "cells"
} -body {
    bench::share probe [list [file join $scratch one.txt]] {x} {value folder} {make_result 1}
    set ::env(SIGNOFF_HEADER) [file join $scratch header.spice]
    set result [bench::share probe [list [file join $scratch two.txt]] {x} {value folder} {make_result 2}]
    list $::made [dict get $result value]
} -result {1 1}

test key_changes {another value, seed or corner makes its own result} -setup {
    fresh
} -body {
    bench::share probe {} {x} {value folder} {make_result 1}
    bench::share probe {} {y} {value folder} {make_result 2}
    set ::env(SIGNOFF_SEED) 3
    bench::share probe {} {x} {value folder} {make_result 3}
    set ::env(SIGNOFF_SEED) 4
    bench::share probe {} {x} {value folder} {make_result 4}
    set ::env(SIGNOFF_CORNER) ss
    bench::share probe {} {x} {value folder} {make_result 5}
    set ::made
} -result 5

test mismatch_without_seed {a mismatch header with no seed keeps its result in its own run folder} -setup {
    fresh share_header_mismatch.spice
} -body {
    set result [bench::share probe {} {x} {value folder} {make_result 1}]
    string equal [file dirname [dict get $result folder]] [file join $::env(SIGNOFF_DIR) shared]
} -result 1

test wait_for_claimant {a second bench waits for a live claimant and takes its result} -setup {
    fresh
    set output [file join $scratch child.txt]
} -body {
    child {
        proc slow {folder} {
            after 1500
            return [dict create value child folder $folder]
        }
        bench::share probe {} {x} {value folder} slow
    } $output
    if {![await [file join $scratch spec shared]] || ![await [file join [shared_folder probe] claim0]]} {
        error "the child made no claim"
    }
    set result [bench::share probe {} {x} {value folder} {make_result parent}]
    list $::made [dict get $result value] [regexp {took probe} [read_text $output]]
} -result {0 child 0}

test dead_claimant {a bench takes over a claim whose claimant stopped without a result} -setup {
    fresh
    set output [file join $scratch child.txt]
} -body {
    set process [child {
        bench::share probe {} {x} {value folder} {apply {{folder} {exit 1}}}
    } $output]
    if {![await [file join $scratch spec shared]] || ![await [file join [shared_folder probe] claim0]]} {
        error "the child made no claim"
    }
    for {set attempt 0} {$attempt < 200 && [file exists /proc/$process]} {incr attempt} {
        after 50
    }
    set result [bench::share probe {} {x} {value folder} {make_result parent}]
    list $::made [dict get $result value] [file exists [file join [shared_folder probe] claim1]]
} -result {1 parent 1}

test failed_command {a command that fails releases its claim, and the next call makes the result} -setup {
    fresh
} -body {
    set status [catch {bench::share probe {} {x} {value folder} {apply {{folder} {error "no lock"}}}} message]
    set result [bench::share probe {} {x} {value folder} {make_result again}]
    list $status $message [dict get $result value] [file exists [file join [shared_folder probe] claim0.released]]
} -result {1 {no lock} again 1}

test garbled_result {a result changed after its marker fails} -setup {
    fresh
} -body {
    set result [bench::share probe {} {x} {value folder} {make_result 5}]
    write_text [file join [dict get $result folder] result.txt] "value 6 folder x"
    bench::share probe {} {x} {value folder} {make_result 7}
} -returnCodes error -match glob -result {*garbled*}

test missing_result {a marker without its result fails} -setup {
    fresh
} -body {
    set result [bench::share probe {} {x} {value folder} {make_result 5}]
    file delete [file join [dict get $result folder] result.txt]
    bench::share probe {} {x} {value folder} {make_result 7}
} -returnCodes error -match glob -result {*missing*}

test result_without_key {a result that lacks a key fails} -setup {
    fresh
} -body {
    bench::share probe {} {x} {value folder other} {make_result 5}
} -returnCodes error -match glob -result {*has no other*}

# Pool jobs that report how many jobs, themselves included, were running at their middle
proc counting_jobs {folder count {pause 0.3}} {
    file mkdir $folder
    set jobs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend jobs [list job$index [list sh -c "touch $folder/job$index; sleep $pause; ls $folder | wc -l; sleep $pause; rm $folder/job$index"]]
    }
    return $jobs
}

test pool_limit {no more jobs than the limit run at once, and every job runs} -setup {
    fresh
} -body {
    set results [bench::run_pool [counting_jobs [file join $scratch running] 5] 2]
    set others [lmap {name result} $results {string trim [lindex $result 1]}]
    list [dict keys $results] [tcl::mathfunc::max {*}$others] [lsort -unique [lmap {name result} $results {lindex $result 0}]]
} -result {{job0 job1 job2 job3 job4} 2 0}

test pool_side_by_side {jobs within the limit run side by side} -setup {
    fresh
} -body {
    set results [bench::run_pool [counting_jobs [file join $scratch running] 4] 4]
    tcl::mathfunc::max {*}[lmap {name result} $results {string trim [lindex $result 1]}]
} -result 4

test pool_failure {a job that fails gives status 1 and its output, the others 0} -body {
    set results [bench::run_pool {{good {sh -c "echo fine"}} {bad {sh -c "echo broken; exit 3"}}} 2]
    lmap name {good bad} {
        lassign [dict get $results $name] status output
        list $status [string trim $output]
    }
} -result {{0 fine} {1 broken}}

test pool_bad_job {a job that is not a name and a command fails} -body {
    bench::run_pool {{lonely}} 2
} -returnCodes error -match glob -result {*not a {name command} pair*}

test pool_bad_limit {a limit below one fails} -body {
    bench::run_pool {{a {true}}} 0
} -returnCodes error -match glob -result {*below one*}

cleanupTests
