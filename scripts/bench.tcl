# Bench helpers shared by the drivers

namespace eval bench {
    namespace export environment_value read_text write_text cpu_seconds fill_template require_cells default_taps package_constant tap_levels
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
    set jobs {}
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
        lappend jobs [list [llength $jobs] [list [info nameofexecutable] << $text]]
    }
    if {![llength $jobs]} {
        return
    }
    set failures {}
    dict for {index result} [run_pool $jobs [llength $jobs]] {
        lassign $result status output
        set output [string trim $output]
        if {$status || $output ne ""} {
            lappend failures [expr {$output eq "" ? "[lindex $runs $index 0] failed" : $output}]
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

# Value of a localparam in a SystemVerilog package, as a plain integer
# The line must read 'localparam TYPE NAME = VALUE;' with VALUE a decimal number or a sized or unsized
# decimal, hexadecimal or binary literal. A name that is missing, defined twice or not a number fails.
proc bench::package_constant {path name} {
    set found {}
    foreach line [split [read_text $path] \n] {
        set line [regsub {//.*$} $line {}]
        if {[regexp "^\\s*localparam\\s+(.*\\s)?$name\\s*=\\s*(\[^;\]*);" $line -> type value]} {
            lappend found [string trim $value]
        }
    }
    if {[llength $found] != 1} {
        error "package_constant: $path defines $name [llength $found] times"
    }
    set value [lindex $found 0]
    if {[string is digit -strict $value]} {
        return [scan $value %d]
    }
    if {![regexp {^([0-9]+)?'([dhb])([0-9a-fA-F_]+)$} $value -> width base digits]} {
        error "package_constant: $name = '$value' in $path is not a number"
    }
    set digits [string map {_ {}} $digits]
    set pattern [dict get {d {^[0-9]+$} h {^[0-9a-fA-F]+$} b {^[01]+$}} $base]
    if {![regexp $pattern $digits]} {
        error "package_constant: $name = '$value' in $path is not a number"
    }
    set number [expr {$base eq "d" ? [scan $digits %d] : $base eq "h" ? [scan $digits %x] : [scan $digits %b]}]
    if {$width ne {} && $number >= (1 << $width)} {
        error "package_constant: $name = '$value' in $path does not fit its width"
    }
    return $number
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

# Report progress of the shared results
proc bench::say {message} {
    puts "bench: $message"
    flush stdout
}

# Subcircuits of a netlist that the named tops reach, in the order found, each as its text
proc bench::subcircuits {text tops} {
    set bodies {}
    set name {}
    set lines {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found]} {
            set name [string tolower $found]
            set lines [list $line]
        } elseif {$name ne {}} {
            lappend lines $line
            if {[regexp -nocase {^\s*\.ends} $line]} {
                dict set bodies $name [join $lines \n]
                set name {}
            }
        }
    }
    set kept {}
    set queue [lmap top $tops {string tolower $top}]
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        if {[dict exists $kept $cell]} {
            continue
        }
        if {![dict exists $bodies $cell]} {
            error "subcircuits: no subcircuit $cell in the netlist"
        }
        dict set kept $cell [dict get $bodies $cell]

        # Follow each instance to its subcircuit, the last word that is not a parameter
        foreach line [split [dict get $bodies $cell] \n] {
            if {![regexp -nocase {^\s*x} $line]} {
                continue
            }
            set words [lmap word [regexp -all -inline {\S+} $line] {
                expr {[string first = $word] < 0 ? $word : [continue]}
            }]
            set child [string tolower [lindex $words end]]
            if {[dict exists $bodies $child]} {
                lappend queue $child
            }
        }
    }
    return [join [dict values $kept] \n]
}

# Text of a netlist without its comment lines, which name the bench that it was written for
proc bench::netlist_lines {path} {
    return [join [lmap line [split [read_text $path] \n] {
        expr {[regexp {^\s*\*} $line] ? [continue] : $line}
    }] \n]
}

# Digest of files' contents and values, as a hex string
# The paths are left out, because each bench has its own copy of the header and the cells.
proc bench::digest {files values} {
    set text {}
    foreach path $files {
        set content [read_text $path]
        append text "file [string length $content]\n" $content \n
    }
    foreach value $values {
        append text "value [string length $value]\n" $value \n
    }
    if {[catch {exec sha256sum << $text} output] || ![regexp {^([0-9a-f]{64})\s} $output -> hash]} {
        error "digest: sha256sum failed: $output"
    }
    return $hash
}

# Identity of a live process: its pid and start time, or nothing for a process that is gone
proc bench::process_identity {process} {
    if {[catch {open /proc/$process/stat} handle]} {
        return {}
    }
    set text [read $handle]
    close $handle
    set fields [regexp -all -inline {\S+} [string range $text [string last ) $text]+1 end]]
    return [list $process [lindex $fields 19]]
}

# Folder of the shared results of a run
# It lies two levels above the bench's run folder, which signoff empties at the start of every
# run. A mismatch sample that names no seed keeps its results in its own run folder, so that it
# never shares them with another sample.
proc bench::share_root {} {
    set own [environment_value SIGNOFF_DIR]
    set header [read_text [environment_value SIGNOFF_HEADER]]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    if {$seed eq "" && [regexp -nocase {mc_mm_switch\s*=\s*1} $header]} {
        return [file join $own shared]
    }
    return [file join [file dirname [file dirname [file normalize $own]]] shared]
}

# Make a result once for every bench of the run that needs it, or take it from the bench that made it
# The result is a dict with at least the given keys, and depends on the header, the seed, the
# corner, the files and the values, whose digest names its folder. The first bench to create the
# claim runs the command with the folder appended and writes the result and then its done marker.
# Another bench waits while the claimant lives, and claims the next generation when the claimant
# stopped without a result. A result that is missing or does not match its marker is refused.
proc bench::share {name files values keys command} {
    set header [environment_value SIGNOFF_HEADER]
    set corner [environment_value SIGNOFF_CORNER]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set digest [digest [concat [list $header] $files] [concat [list "corner $corner" "seed $seed"] $values]]
    set folder [file join [share_root] ${name}_${corner}_[string range $digest 0 15]]
    file mkdir $folder
    set done [file join $folder done]
    set waited {}
    set generation 0
    while {1} {
        if {[file exists $done]} {
            return [take_shared $name $folder $keys]
        }

        # Claim the result, or find who holds the claim
        set claim [file join $folder claim$generation]
        if {![catch {open $claim {WRONLY CREAT EXCL}} handle]} {
            puts $handle [process_identity [pid]]
            close $handle
            return [make_shared $name $folder $claim $keys $command]
        }
        if {![file exists $claim]} {
            error "share: cannot create $claim: $handle"
        }
        set owner [claim_owner $claim]
        if {[llength $owner] && [process_identity [lindex $owner 0]] eq $owner && ![file exists $claim.released]} {
            if {$waited ne $owner} {
                say "waiting for $name from process [lindex $owner 0] in $folder"
                set waited $owner
            }
            after 2000
            continue
        }
        if {![file exists $done]} {
            say "the claim $generation on $name was left without a result, so this bench claims it again"
            incr generation
        }
    }
}

# Owner written in a claim, read again a limited number of times while the claimant writes it
proc bench::claim_owner {claim} {
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        set owner [string trim [read_text $claim]]
        if {[llength $owner] == 2 && [string is integer -strict [lindex $owner 0]]} {
            return $owner
        }
        after 50
    }
    return {}
}

# Run the command for a claimed result and write the result, then its marker
proc bench::make_shared {name folder claim keys command} {
    say "making $name in $folder"
    if {[catch {uplevel #0 [linsert $command end $folder]} result options]} {
        write_text $claim.released ""
        return -options $options $result
    }
    check_shared $name $result $keys
    write_text [file join $folder result.txt] $result
    write_text [file join $folder done.part] [digest {} [list $result]]
    file rename [file join $folder done.part] [file join $folder done]
    say "made $name in $folder"
    return $result
}

# Read a result that another bench made, and refuse one that is missing or garbled
proc bench::take_shared {name folder keys} {
    set path [file join $folder result.txt]
    if {![file readable $path]} {
        error "share: the result of $name in $folder is missing"
    }
    set result [read_text $path]
    if {[string trim [read_text [file join $folder done]]] ne [digest {} [list $result]]} {
        error "share: the result of $name in $folder is garbled, its digest differs from its marker"
    }
    check_shared $name $result $keys
    say "took $name from $folder"
    return $result
}

# Refuse a result that is no dict or lacks a key
proc bench::check_shared {name result keys} {
    if {[catch {dict size $result}]} {
        error "share: the result of $name is not a dict"
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "share: the result of $name has no $key"
        }
    }
}

# Run commands side by side, at most a given number at once, each started in the order given
# Each job is a {name command} pair. Returns each name's exit status (0 or 1) and output.
proc bench::run_pool {jobs limit} {
    variable pool
    if {$limit < 1} {
        error "run_pool: limit $limit is below one"
    }
    array unset pool
    set pool(running) 0
    set queue $jobs
    set results {}
    while {[llength $queue] || $pool(running)} {
        while {[llength $queue] && $pool(running) < $limit} {
            set queue [lassign $queue job]
            if {[llength $job] != 2} {
                error "run_pool: job '$job' is not a {name command} pair"
            }
            lassign $job name command
            set channel [open |[concat $command [list 2>@1]] r]
            fconfigure $channel -blocking 0
            set pool(output,$name) {}
            fileevent $channel readable [list bench::pool_read $channel $name]
            incr pool(running)
        }
        vwait bench::pool(running)
    }
    foreach job $jobs {
        set name [lindex $job 0]
        dict set results $name [list $pool(status,$name) $pool(output,$name)]
    }
    return $results
}

# Read a pool job's output, and close it at its end
proc bench::pool_read {channel name} {
    variable pool
    append pool(output,$name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set pool(status,$name) [catch {close $channel}]
    incr pool(running) -1
}
