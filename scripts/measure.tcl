# Lane measurements

namespace eval measure {}

# Check a number
proc measure::number {value what} {
    if {![string is double -strict $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# Generate PRBS7, x^7 + x^6 + 1
proc measure::prbs7 {count {state 0x7f}} {
    if {![string is integer -strict $count] || $count < 0} {
        error "prbs7: bad bit count '$count'"
    }
    set state [expr {$state & 0x7f}]
    if {$state == 0} {
        error "prbs7: the all-zero state never leaves itself"
    }
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_columns {path} {
    if {![file readable $path]} {
        error "read_columns: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "read_columns: $path holds fewer than two rows"
    }
    set names [lindex $lines 0]
    if {[string is double -strict [lindex $names 0]]} {
        error "read_columns: $path has no header of vector names"
    }
    set width [llength $names]
    foreach name $names {
        set columns($name) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "read_columns: $path line $row has [llength $line] values, not $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "read_columns: $path line $row: '$value' is not a number"
            }
            lappend columns($name) $value
        }
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $columns($name)
    }
    return $table
}

# Fetch one column by name
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "column: no vector '$name' among [dict keys $table]"
    }
    return [dict get $table $name]
}

# Find the times where a waveform crosses a level
proc measure::crossings {times values level {direction either}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossings: [llength $times] times against [llength $values] values"
    }
    if {$direction ni {rise fall either}} {
        error "crossings: direction '$direction' is not rise, fall or either"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set present [expr {$value - $level}]
        set rising [expr {$previous < 0 && $present >= 0}]
        set falling [expr {$previous >= 0 && $present < 0}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set share [expr {$previous / ($previous - $present)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $present
    }
    return $found
}

# Interpolate a waveform at ascending times
proc measure::sample {times values instants} {
    set count [llength $times]
    if {$count != [llength $values] || $count < 2} {
        error "sample: $count times against [llength $values] values"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set index 0
    set result {}
    set previous_instant $first
    foreach instant $instants {
        number $instant sample
        if {$instant < $first || $instant > $last} {
            error "sample: $instant lies outside the run, $first to $last"
        }
        if {$instant < $previous_instant} {
            error "sample: instants must ascend"
        }
        set previous_instant $instant
        while {$index < $count - 2 && [lindex $times [expr {$index + 1}]] < $instant} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($instant - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Integrate a waveform between two times
proc measure::integral {times values start stop} {
    number $start integral
    number $stop integral
    if {$stop <= $start} {
        error "integral: window $start to $stop is empty"
    }
    lassign [sample $times $values [list $start $stop]] first last
    set total 0.0
    set previous_time $start
    set previous $first
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set total [expr {$total + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    return [expr {$total + 0.5 * ($last + $previous) * ($stop - $previous_time)}]
}

# Energy drawn from a supply whose ngspice current flows into its positive node
proc measure::supply_energy {times current voltage start stop} {
    number $voltage supply_energy
    return [expr {-$voltage * [integral $times $current $start $stop]}]
}

# Turn sampled voltages into logic levels, x where a value sits between them
proc measure::logic {values supply} {
    set levels {}
    foreach value $values {
        number $value logic
        if {$value < 0.2 * $supply} {
            lappend levels 0
        } elseif {$value > 0.8 * $supply} {
            lappend levels 1
        } else {
            lappend levels x
        }
    }
    return $levels
}

# Rebuild the data level from set and reset decisions
# A UI where both comparators fired gives x and keeps the level it had.
proc measure::rebuild {set_bits reset_n_bits initial} {
    if {[llength $set_bits] != [llength $reset_n_bits]} {
        error "rebuild: [llength $set_bits] set decisions against [llength $reset_n_bits] reset decisions"
    }
    if {$initial ni {0 1}} {
        error "rebuild: initial level '$initial' is not 0 or 1"
    }
    set level $initial
    set levels {}
    foreach set_bit $set_bits reset_n_bit $reset_n_bits {
        if {$set_bit ni {0 1 x} || $reset_n_bit ni {0 1 x}} {
            error "rebuild: decision '$set_bit' '$reset_n_bit' is not 0, 1 or x"
        }
        if {$set_bit eq "x" || $reset_n_bit eq "x" || ($set_bit == 1 && $reset_n_bit == 0)} {
            lappend levels x
        } elseif {$set_bit == 1} {
            set level 1
            lappend levels 1
        } elseif {$reset_n_bit == 0} {
            set level 0
            lappend levels 0
        } else {
            lappend levels $level
        }
    }
    return $levels
}

# Count differences between the bits sent and the bits received at one lag
proc measure::errors_at {sent received lag} {
    if {$lag < 0 || $lag + [llength $sent] > [llength $received]} {
        error "errors_at: lag $lag leaves the [llength $received] received bits"
    }
    set errors 0
    foreach bit $sent received_bit [lrange $received $lag [expr {$lag + [llength $sent] - 1}]] {
        if {$bit ni {0 1}} {
            error "errors_at: sent bit '$bit' is not 0 or 1"
        }
        if {$received_bit ne $bit} {
            incr errors
        }
    }
    return $errors
}

# Align the received bits with those sent and count the errors
# The lag with the fewest errors wins. The next best lag is returned too, so a
# caller can show that a wrong lag would have given about half the bits wrong.
proc measure::align {sent received lags} {
    if {![llength $sent]} {
        error "align: nothing was sent"
    }
    set scores {}
    foreach lag $lags {
        if {$lag < 0 || $lag + [llength $sent] > [llength $received]} {
            continue
        }
        lappend scores [list $lag [errors_at $sent $received $lag]]
    }
    set result [fewest_errors $scores [llength $sent]]
    if {$result eq {}} {
        error "align: no lag among {$lags} fits [llength $sent] bits into [llength $received]"
    }
    return $result
}

# Best and next best of {lag errors} scores, the first of equals, as an align result
# Returns nothing when there are no scores.
proc measure::fewest_errors {scores compared} {
    set best {}
    set next {}
    foreach score $scores {
        if {$best eq {} || [lindex $score 1] < [lindex $best 1]} {
            set next $best
            set best $score
        } elseif {$next eq {} || [lindex $score 1] < [lindex $next 1]} {
            set next $score
        }
    }
    if {$best eq {}} {
        return {}
    }
    lassign $best lag errors
    set next_errors [expr {$next eq {} ? -1 : [lindex $next 1]}]
    return [dict create lag $lag errors $errors compared $compared next_errors $next_errors]
}

# Stream of one segment of a PRBS run and the index in it of the first compared bit
# A quiet lead comes first, then the settling bits sent before the compared bits, the compared bits,
# and at least the trailing bits, up to a whole word of 8 bits. The bits run on cyclically through
# the PRBS period.
proc measure::prbs_segment {prbs first count lead settling trailing} {
    set length [llength $prbs]
    foreach {name value} [list first $first count $count lead $lead settling $settling trailing $trailing] {
        if {![string is integer -strict $value] || $value < 0} {
            error "prbs_segment: $name '$value' is not a count"
        }
    }
    if {!$length || $count < 1 || $first + $count > $length} {
        error "prbs_segment: bits $first to [expr {$first + $count - 1}] are not within the $length bits"
    }
    if {($lead + $settling) % 8} {
        error "prbs_segment: the compared bits start at bit [expr {$lead + $settling}], not at a word"
    }
    set trailing [expr {$trailing + (8 - ($lead + $settling + $count + $trailing) % 8) % 8}]
    set stream [lrepeat $lead 0]
    for {set n [expr {$first - $settling}]} {$n < $first + $count + $trailing} {incr n} {
        lappend stream [lindex $prbs [expr {$n % $length}]]
    }
    return [list $stream [expr {$lead + $settling}]]
}

# Align segments of a run at one common lag and count their errors together
# Each segment is a {sent received} pair from its own run, whose compared bits start at the same
# place in its stream, so every segment's received bits lag by the same count. The lag with the
# fewest errors over all segments wins, as in align.
proc measure::align_segments {segments lags} {
    if {![llength $segments]} {
        error "align_segments: no segments"
    }
    set compared 0
    foreach segment $segments {
        if {[llength $segment] != 2} {
            error "align_segments: segment is not a {sent received} pair"
        }
        if {![llength [lindex $segment 0]]} {
            error "align_segments: a segment sent nothing"
        }
        incr compared [llength [lindex $segment 0]]
    }
    set scores {}
    foreach lag $lags {
        set errors 0
        foreach segment $segments {
            lassign $segment sent received
            if {$lag < 0 || $lag + [llength $sent] > [llength $received]} {
                set errors {}
                break
            }
            incr errors [errors_at $sent $received $lag]
        }
        if {$errors ne {}} {
            lappend scores [list $lag $errors]
        }
    }
    set result [fewest_errors $scores $compared]
    if {$result eq {}} {
        error "align_segments: no lag among {$lags} fits every segment"
    }
    return $result
}

# Find the first-lobe peak of each pulse, signed so that a pulse of the right sign is positive
# Each pulse is {time sign}, and the peak is the largest local maximum within half_window of its
# time. A pulse whose window holds no local maximum, because it merges into a lobe of the pulse
# before, gives its value at its own time.
proc measure::first_lobe_peaks {times values pulses half_window} {
    if {[llength $times] != [llength $values] || [llength $times] < 3} {
        error "first_lobe_peaks: [llength $times] times against [llength $values] values"
    }
    set peaks {}
    foreach pulse $pulses {
        if {[llength $pulse] != 2} {
            error "first_lobe_peaks: pulse '$pulse' is not {time sign}"
        }
        lassign $pulse centre sign
        number $centre first_lobe_peaks
        if {$sign ni {1 -1}} {
            error "first_lobe_peaks: sign '$sign' is not 1 or -1"
        }
        set start [expr {$centre - $half_window}]
        set stop [expr {$centre + $half_window}]
        if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
            error "first_lobe_peaks: window around $centre leaves the run"
        }
        set inside {}
        foreach time $times value $values {
            if {$time >= $start && $time <= $stop} {
                lappend inside [list $time [expr {$sign * $value}]]
            }
        }
        if {[llength $inside] < 3} {
            error "first_lobe_peaks: fewer than three samples within the window around $centre"
        }
        set best {}
        for {set i 1} {$i < [llength $inside] - 1} {incr i} {
            set previous [lindex $inside $i-1 1]
            lassign [lindex $inside $i] time value
            set next [lindex $inside $i+1 1]
            if {$value >= $previous && $value > $next && ($best eq {} || $value > [lindex $best 0])} {
                set best [list $value $time]
            }
        }
        if {$best eq {}} {
            set best [list [expr {$sign * [lindex [sample $times $values [list $centre]] 0]}] $centre]
        }
        lappend peaks $best
    }
    return $peaks
}

# Pick the smallest of a list of numbers
proc measure::smallest {values} {
    if {![llength $values]} {
        error "smallest: no values"
    }
    set least [number [lindex $values 0] smallest]
    foreach value $values {
        if {[number $value smallest] < $least} {
            set least $value
        }
    }
    return $least
}

# Wrap a time into the interval from -period/2 to period/2
proc measure::wrap {time period} {
    return [expr {$time - $period * floor($time / $period + 0.5)}]
}

# Mean phase of periodic edges against a reference time, from 0 to period
# The mean is taken on the circle so that edges either side of the wrap agree.
proc measure::phase {edges reference period} {
    if {![llength $edges]} {
        error "phase: no edges"
    }
    set pi [expr {acos(-1)}]
    set x 0.0
    set y 0.0
    foreach edge $edges {
        set angle [expr {2 * $pi * ([number $edge phase] - $reference) / $period}]
        set x [expr {$x + cos($angle)}]
        set y [expr {$y + sin($angle)}]
    }
    if {hypot($x, $y) < 0.5 * [llength $edges]} {
        error "phase: the edges are spread over the period and have no common phase"
    }
    set mean [expr {atan2($y, $x) * $period / (2 * $pi)}]
    return [expr {$mean < 0 ? $mean + $period : $mean}]
}

# Add whole periods to a measured delay to bring it nearest a predicted one
proc measure::unwrap {measured predicted period} {
    return [expr {$measured + $period * round(($predicted - $measured) / $period)}]
}

# Pick the code whose interpolated delay lands nearest a target phase
# Codes and delays are measured pairs with ascending codes. The result is {code error},
# where error is the delay at that code less the target, wrapped into one period. Of the codes
# within tolerance of the best error, the lowest wins, since it switches the fewest units.
proc measure::pick_code {codes delays target period lowest highest {tolerance 0}} {
    if {[llength $codes] != [llength $delays] || [llength $codes] < 2} {
        error "pick_code: [llength $codes] codes against [llength $delays] delays"
    }
    if {[lsort -integer $codes] ne $codes} {
        error "pick_code: codes {$codes} do not ascend"
    }
    if {[lindex $codes 0] > $lowest || [lindex $codes end] < $highest} {
        error "pick_code: measured codes do not span $lowest to $highest"
    }
    number $tolerance pick_code
    set offsets {}
    for {set code $lowest} {$code <= $highest} {incr code} {
        set delay [lindex [sample $codes $delays [list $code]] 0]
        lappend offsets [wrap [expr {$delay - $target}] $period]
    }
    set best [tcl::mathfunc::min {*}[lmap offset $offsets {expr {abs($offset)}}]]
    set code $lowest
    foreach offset $offsets {
        if {abs($offset) <= $best + $tolerance} {
            return [list $code $offset]
        }
        incr code
    }
}

# Find the edge nearest each of a list of times
proc measure::nearest {edges instants} {
    if {![llength $edges]} {
        error "nearest: no edges"
    }
    set found {}
    foreach instant $instants {
        number $instant nearest
        set best [lindex $edges 0]
        foreach edge $edges {
            if {abs($edge - $instant) < abs($best - $instant)} {
                set best $edge
            }
        }
        lappend found $best
    }
    return $found
}

# Value of a waveform at the strobe edge nearest each of a list of times
proc measure::at_strobe {times values edges instants} {
    set strobes [nearest $edges $instants]
    set order [lsort -real -indices $strobes]
    set sorted [sample $times $values [lmap index $order {lindex $strobes $index}]]
    set result [lrepeat [llength $strobes] {}]
    foreach index $order value $sorted {
        lset result $index $value
    }
    return $result
}

# Read the waves that wrdata wrote and refuse a file that is short, garbled or not finite
proc measure::read_waves {path columns} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp -nocase {[-+]?\m(nan|inf)\M} $text value]} {
        error "read_waves: $path holds '$value'"
    }
    set table [measure::read_columns $path]
    if {[dict keys $table] ne $columns} {
        error "read_waves: $path has columns '[dict keys $table]', not '$columns'"
    }
    set previous {}
    foreach time [dict get $table time] {
        if {$previous ne {} && $time <= $previous} {
            error "read_waves: time goes back from $previous to $time in $path"
        }
        set previous $time
    }
    return $table
}

# Smallest distance of the decisions from the threshold on the side that matters
# A UI with a transition must pass its own threshold. A UI without one must stay clear of the
# threshold opposite to the level that the SR latch holds, because a firing of the same sign only
# sets that level again. values, changes (+1, -1 or 0) and levels (the bit after the UI) are one a
# UI. Gives the smallest detect and hold distances.
proc measure::sampling_margins {values changes levels threshold} {
    number $threshold sampling_margins
    if {$threshold <= 0} {
        error "sampling_margins: threshold $threshold is not positive"
    }
    if {[llength $values] != [llength $changes] || [llength $values] != [llength $levels]} {
        error "sampling_margins: [llength $values] values, [llength $changes] changes and [llength $levels] levels"
    }
    set detect {}
    set hold {}
    foreach value $values change $changes level $levels {
        number $value sampling_margins
        if {$level ni {0 1} || $change ni {-1 0 1}} {
            error "sampling_margins: level '$level' or change '$change' is not a bit or a sign"
        }
        if {$change != 0 && $change != 2 * $level - 1} {
            error "sampling_margins: a change of $change cannot leave the level at $level"
        }
        if {$change} {
            lappend detect [expr {$change * $value - $threshold}]
        } else {
            lappend hold [expr {$threshold + (2 * $level - 1) * $value}]
        }
    }
    if {![llength $detect] || ![llength $hold]} {
        error "sampling_margins: the run needs UIs with and without a transition"
    }
    return [list [smallest $detect] [smallest $hold]]
}
