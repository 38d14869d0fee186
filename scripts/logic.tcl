# Logic bench: the RTL's cases around a behavioural front end, and its reset test
#
# Usage: tclsh scripts/logic.tcl                     bench logic, in $SIGNOFF_DIR or build/logic
#        tclsh scripts/logic.tcl case NAME             one case, exit status 1 when it fails
#        tclsh scripts/logic.tcl train FRONTEND CODES  training on one front end for the model
#
# The cases run in Verilator. The reset test runs in Icarus, because Verilator has no unknown state,
# and so does the training for the model, whose trained codes came from Icarus's noise draws.

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval logic {
    namespace import ::bench::*
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {
        rtl/reicoil_pkg.sv rtl/reicoil_tx.sv rtl/reicoil_rx_bit.sv rtl/reicoil_rx.sv rtl/reicoil_cal.sv
        rtl/reicoil_regs.sv rtl/reicoil_tx_die.sv rtl/reicoil_rx_die.sv
    }
    variable jobs 2

    # Cases: name, front end in tests/cases, bench case, seed
    variable cases {
        corner_tt frontend_tt.txt corner 1
        corner_ss frontend_ss.txt corner 2
        corner_ff frontend_ff.txt corner 3
        synthetic frontend_synthetic.txt synthetic 4
        trim_range frontend_synthetic.txt trim_range 5
        offset_40mv frontend_synthetic.txt offset_40mv 6
        skew_150ps frontend_synthetic.txt skew_1 7
        skew_300ps frontend_synthetic.txt skew_2 8
        skew_450ps frontend_synthetic.txt skew_3 9
        reset_skew_m2us frontend_synthetic.txt reset_skew_m2 10
        reset_skew_0us frontend_synthetic.txt reset_skew_0 11
        reset_skew_p3us frontend_synthetic.txt reset_skew_p3 12
        reset_skew_p12us frontend_synthetic.txt reset_skew_p12 13
        rx_retrain frontend_synthetic.txt rx_retrain 14
        clock_off frontend_synthetic.txt clock_off 15
        peak_low frontend_synthetic.txt peak_low 16
        peak_high frontend_synthetic.txt peak_high 17
        two_window frontend_synthetic.txt two_window 18
        trim_50lsb frontend_synthetic.txt trim_plus50 19
        threshold_top frontend_synthetic.txt threshold_top 20
        threshold_top_over frontend_synthetic.txt threshold_top_over 21
        threshold_bottom frontend_synthetic.txt threshold_bottom 22
        threshold_bottom_over frontend_synthetic.txt threshold_bottom_over 23
        divider_skew frontend_synthetic.txt divider_skew 24
        tracking frontend_synthetic.txt tracking 25
        tracking_range frontend_synthetic.txt tracking_range 26
        zero_crossing frontend_synthetic.txt zero_crossing 27
        tx_reset frontend_synthetic.txt tx_reset 28
        prbs7 frontend_synthetic.txt prbs7 29
        prbs15 frontend_synthetic.txt prbs15 30
        second_trim frontend_synthetic.txt second_trim 31
        narrow_window frontend_synthetic.txt narrow_window 32
        second_trim_never frontend_synthetic.txt second_trim_never 33
        second_lobe frontend_synthetic.txt second_lobe 34
        line_stop frontend_synthetic.txt line_stop 35
        line_stop_low frontend_synthetic.txt line_stop_low 36
        tx_reset_trained_high frontend_synthetic.txt tx_reset_trained_high 37
    }
}

# Add the receiver's start at every 64th word of the frame
for {set start 0} {$start < 16} {incr start} {
    lappend logic::cases [format "start_word_%d" [expr {64 * $start}]] frontend_synthetic.txt [format "start_%02d" $start] [expr {40 + $start}]
}

# Compile one top with Icarus, refusing any error
proc logic::compile {folder top files output} {
    variable root
    set paths {}
    foreach file $files {
        lappend paths [file join $root $file]
    }
    if {[catch {exec iverilog -g2012 -s $top -o [file join $folder $output] {*}$paths 2>@1} message]} {
        error "iverilog failed on $top: $message"
    }
    foreach line [split $message \n] {
        if {[regexp -nocase {error} $line]} {
            error "iverilog reported: $line"
        }
    }
}

# Build one top with Verilator into a program, refusing any error
proc logic::build {folder top files output} {
    variable root
    set paths {}
    foreach file $files {
        lappend paths [file join $root $file]
    }
    set objects [file join $folder obj_$top]
    set program [file join [file normalize $folder] $output]
    set command [list verilator --binary --timing --timescale 1ps/1ps -Wno-fatal -Wno-lint -Wno-style \
        -Wno-TIMESCALEMOD -Wno-ZERODLY -j 2 --top-module $top -Mdir $objects -o $program {*}$paths]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "verilator failed on $top: [string range $message end-2000 end]"
    }
    write_text [file join $folder $top.build.log] $message
    foreach line [split $message \n] {
        if {[regexp {^%Error} $line]} {
            error "verilator reported: $line"
        }
    }
    if {![file executable $program]} {
        error "verilator built no program for $top"
    }
}

# Read one case's output: every line must be known, and the last verdict decides
proc logic::parse_case {name text} {
    set verdict ""
    set train_us ""
    set notes {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        } elseif {[regexp {^status (passed|failed) (\S+)$} $line -> outcome]} {
            if {$verdict ne ""} {
                error "$name: two verdicts"
            }
            set verdict $outcome
        } elseif {[regexp {^train_us ([0-9.]+)$} $line -> value]} {
            if {$train_us eq ""} {
                set train_us $value
            }
        } elseif {[regexp {^bench: } $line]} {
            lappend notes $line
        } elseif {[regexp {^trace: } $line]} {
            continue
        } elseif {[regexp {\$finish called at} $line] || [regexp {^- \S+: Verilog \$finish$} $line]} {
            continue
        } else {
            error "$name: unparsed line '$line'"
        }
    }
    if {$verdict eq ""} {
        error "$name: no verdict, the simulation stopped early"
    }
    return [dict create verdict $verdict train_us $train_us notes $notes]
}

# Run the cases, a few at a time, each in its own process, with more plusargs for some of them. The
# program is a command list: the Verilator program, or vvp with its compiled file.
proc logic::run_cases {folder program cases {extra {}} {limit {}}} {
    variable root
    variable jobs
    if {$limit eq {}} {
        set limit $jobs
    }
    set queue $cases
    set running {}
    set outputs {}
    set results {}
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $limit} {
            set queue [lassign $queue name frontend bench_case seed]
            set log [file join $folder $name.log]
            set more [expr {[dict exists $extra $name] ? [dict get $extra $name] : {}}]
            set command [list {*}$program +frontend=[file join $root tests cases $frontend] \
                +case=$bench_case +seed=$seed {*}$more 2>@1]
            set pipe [open |$command r]
            fconfigure $pipe -blocking 0
            dict set running $pipe [list $name $log]
            dict set outputs $pipe ""
            puts "logic: running $name"
        }
        after 200
        foreach pipe [dict keys $running] {
            dict append outputs $pipe [read $pipe]
            if {[eof $pipe]} {
                lassign [dict get $running $pipe] name log
                fconfigure $pipe -blocking 1
                set status [catch {close $pipe} message]
                dict unset running $pipe
                write_text $log [dict get $outputs $pipe]
                if {$status} {
                    error "$name: simulation failed: $message"
                }
                set result [parse_case $name [dict get $outputs $pipe]]
                dict set results $name $result
                foreach note [dict get $result notes] {
                    puts "logic: $name: [string range $note 7 end]"
                }
                puts "logic: $name [dict get $result verdict]"
            }
        }
    }
    return $results
}

# Count unknown outputs after reset
proc logic::reset_test {folder} {
    variable sources
    compile $folder reicoil_reset_tb [concat $sources tests/logic/reicoil_reset_tb.sv] reset.vvp
    if {[catch {exec vvp -n [file join $folder reset.vvp] 2>@1} output]} {
        error "reset test failed to run: $output"
    }
    set count ""
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^reset_unknowns = (\d+)$} $line -> value]} {
            set count $value
        } elseif {[regexp {^reset: } $line] || [regexp {\$finish called at} $line] || $line eq ""} {
            if {[regexp {^reset: } $line]} {
                puts "logic: $line"
            }
        } else {
            error "reset test: unparsed line '$line'"
        }
    }
    if {$count eq ""} {
        error "reset test printed no count"
    }
    return $count
}

proc logic::bench {} {
    variable sources
    variable cases
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build logic]
    }
    file mkdir $folder
    set started [clock milliseconds]

    set cpu_started [cpu_seconds]

    puts "logic: building the testbench with Verilator in $folder"
    build $folder reicoil_tb [concat $sources tests/logic/reicoil_tb.sv] tb
    puts [format "logic: built in %.0f CPU s" [expr {[cpu_seconds] - $cpu_started}]]
    set results [run_cases $folder [list [file join $folder tb] +verilator+quiet] $cases]

    # Report misses and the training time
    set failures 0
    set worst_train 0.0
    dict for {name result} $results {
        if {[dict get $result verdict] ne "passed"} {
            incr failures
            puts "logic: miss: $name"
        }
        if {[string match start_word_* $name] && [dict get $result train_us] ne ""} {
            set worst_train [expr {max($worst_train, [dict get $result train_us])}]
        }
    }
    puts "logic: reset test in Icarus"
    set unknowns [reset_test $folder]
    puts [format "logic: worst training over the starting words, synthetic front end: %.2f us" $worst_train]
    puts [format "logic: %.0f s of wall time, %.0f CPU s" [expr {([clock milliseconds] - $started) / 1000.0}] \
        [expr {[cpu_seconds] - $cpu_started}]]
    puts "cases = [dict size $results]"
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}

# Run one named case
proc logic::one_case {name} {
    variable sources
    variable cases
    variable root
    set folder [file join $root build logic_case]
    file mkdir $folder
    set found {}
    foreach {case_name frontend bench_case seed} $cases {
        if {$case_name eq $name} {
            set found [list $case_name $frontend $bench_case $seed]
        }
    }
    if {![llength $found]} {
        error "no case $name"
    }
    build $folder reicoil_tb [concat $sources tests/logic/reicoil_tb.sv] tb
    set results [run_cases $folder [list [file join $folder tb] +verilator+quiet] $found]
    return [dict get $results $name verdict]
}

# Train on one front end from several starting words, write the codes of the first with the worst time
proc logic::train {frontend codes} {
    variable sources
    variable root
    set frontend [file normalize $frontend]
    set codes [file normalize $codes]
    if {![file readable $frontend]} {
        error "cannot read $frontend"
    }
    set folder [file join [file dirname $codes] logic_train]
    file mkdir $folder
    compile $folder reicoil_tb [concat $sources tests/logic/reicoil_tb.sv] tb.vvp

    # Train from four starting words side by side, bit 0 with both neighbours toggling as in the lane
    set runs {}
    set extra {}
    foreach start {00 05 10 15} {
        set output_file [file join $folder codes_$start.txt]
        file delete $output_file
        lappend runs start_$start $frontend start_$start 1
        dict set extra start_$start [list +codes=$output_file +neighbours_toggling]
    }
    # Run all four at once, because the lane bench waits for the codes with nothing else running
    set results [run_cases $folder [list vvp -n [file join $folder tb.vvp]] $runs $extra 4]
    set worst 0.0
    dict for {name result} $results {
        set start [string range $name 6 end]
        if {[dict get $result verdict] ne "passed" || ![file exists [file join $folder codes_$start.txt]]} {
            error "training failed from start word [expr {64 * [scan $start %d]}]"
        }
        set worst [expr {max($worst, [dict get $result train_us])}]
    }
    puts [format "logic: worst training time over the starting words: %.3f us" $worst]

    # Keep the first start's codes with the worst time
    set lines [split [string trim [read_text [file join $folder codes_00.txt]]] \n]
    set lines [lreplace $lines 0 0 [format "train_us %.3f" $worst]]
    write_text $codes "[join $lines \n]\n"
    puts "logic: wrote $codes"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "case" && [llength $argv] == 2} {
        set status [catch {logic::one_case [lindex $argv 1]} message]
        if {!$status && $message ne "passed"} {
            puts stderr "logic: [lindex $argv 1] $message"
            exit 1
        }
    } elseif {[lindex $argv 0] eq "train"} {
        if {[llength $argv] != 3} {
            puts stderr "usage: tclsh scripts/logic.tcl train FRONTEND CODES"
            exit 1
        }
        set status [catch {logic::train [lindex $argv 1] [lindex $argv 2]} message]
    } else {
        set status [catch logic::bench message]
    }
    if {$status} {
        puts stderr "logic: $message"
        exit 1
    }
}
