# Receive-chain offset: mismatch, trim search and trip points

namespace eval offset {
    # trim code width and the code that adds no trim
    variable bits 6
    variable middle 32
}

# Cell text with a seeded Vth shift on every transistor
# Each device gets delvtrand = agauss(0, sigma / sqrt(nfin * nf * m)). ngspice draws it once for
# every expanded instance, in netlist order, from the deck's .option seed.
proc offset::mismatch {text sigma} {
    set result {}
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*n\S*\s} $line]} {
            lappend result $line
            continue
        }
        set comment ""
        set body $line
        set mark [string first "\$" $line]
        if {$mark >= 0} {
            set body [string range $line 0 [expr {$mark - 1}]]
            set comment " [string range $line $mark end]"
        }
        if {[regexp -nocase {\ydelvtrand\s*=} $body]} {
            error "device already has a delvtrand: [string trim $line]"
        }
        set size {}
        foreach name {nfin nf m} {
            if {[regexp -nocase "\\y$name\\s*=\\s*(\\{\[^\}\]+\\}|\\S+)" $body -> value]} {
                lappend size "([string trim $value {{}}])"
            } elseif {$name eq "nfin"} {
                error "device has no nfin: [string trim $line]"
            }
        }
        set spread "$sigma/sqrt([join $size *])"
        lappend result "[string trimright $body] delvtrand={agauss(0, $spread, 1)}$comment"
        incr count
    }
    if {!$count} {
        error "no transistor found for the mismatch"
    }
    return [join $result \n]
}

# Cell text as the bench library includes it, with every .include line replaced by its file
# Under signoff the netlist is a list of .include lines, one a cell.
proc offset::cell_text {root} {
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set paths [list $::env(SIGNOFF_NETLIST)]
    } else {
        set paths [lsort [glob -directory [file join $root cells] *.sp]]
    }
    set text ""
    foreach path $paths {
        append text [nodeset::expand $path] \n
    }
    return $text
}

# Majority of an odd number of slicer decisions, each 0 or 1
proc offset::majority {decisions} {
    set count [llength $decisions]
    if {$count == 0 || $count % 2 == 0} {
        error "a majority needs an odd number of decisions, got $count"
    }
    set ones 0
    foreach decision $decisions {
        if {$decision ni {0 1}} {
            error "decision '$decision' is not 0 or 1"
        }
        incr ones $decision
    }
    return [expr {2 * $ones > $count}]
}

# Code to try for one bit of the search, the higher bits already settled
proc offset::trial {code bit} {
    return [expr {$code | (1 << $bit)}]
}

# Code after the majority decision at the trial code of a bit
# A higher code lowers the slicer threshold. A 1 means the quiet input still reads above the
# threshold, so the trial code is too high and its bit is cleared.
proc offset::settle {code bit decision} {
    if {$decision ni {0 1}} {
        error "decision '$decision' is not 0 or 1"
    }
    return [expr {$decision ? $code : [trial $code $bit]}]
}

# Binary search on the trim code, most significant bit first
# decide is a command that takes a code and returns the majority decision at it. The search
# ends on the highest code whose decision is 0.
proc offset::search {decide} {
    variable bits
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set code [settle $code $bit [{*}$decide [trial $code $bit]]]
    }
    return $code
}

# True when a search ended at an end of the trim range
# At the top code every trial read 0, and at code 0 every trial read 1, so the offset lies at or
# beyond the range and the calibration must fail rather than keep the clipped code.
proc offset::at_end {code} {
    variable bits
    return [expr {$code == 0 || $code == (1 << $bits) - 1}]
}

# Threshold crossing of one slicer from decisions and the input at each decision
# Returns the input where the decisions change from 0 below to 1 above: the midpoint between the
# highest input of the 0s and the lowest input of the 1s once the decisions are in input order.
# A run that never changes fails, and so does one with more than a third of its decisions (at least
# two) on the wrong side. A slicer can alternate its decisions within about 2 mV of its threshold,
# because each decision leaves it leaning the other way, and the count still centres on that band.
proc offset::trip {inputs decisions} {
    if {[llength $inputs] != [llength $decisions]} {
        error "[llength $inputs] inputs for [llength $decisions] decisions"
    }
    set pairs {}
    foreach input $inputs decision $decisions {
        if {![string is double -strict $input]} {
            error "input '$input' is not a number"
        }
        if {$decision ni {0 1}} {
            error "decision '$decision' is not 0 or 1"
        }
        lappend pairs [list $input $decision]
    }
    set pairs [lsort -real -index 0 $pairs]
    set zeros 0
    foreach pair $pairs {
        if {[lindex $pair 1] == 0} {
            incr zeros
        }
    }
    if {$zeros == 0 || $zeros == [llength $pairs]} {
        error "the decisions never change over inputs [lindex $pairs 0 0] to [lindex $pairs end 0]"
    }

    # decisions on the wrong side of the boundary
    set wrong 0
    set index 0
    foreach pair $pairs {
        if {($index < $zeros) != ([lindex $pair 1] == 0)} {
            incr wrong
        }
        incr index
    }
    if {$wrong > max(2, [llength $pairs] / 3)} {
        error "$wrong decisions lie on the wrong side of the threshold"
    }
    return [expr {([lindex $pairs [expr {$zeros - 1}] 0] + [lindex $pairs $zeros 0]) / 2.0}]
}

# Times where a waveform rises through a level, by linear interpolation
proc offset::rising {times values level} {
    set crossings {}
    set last_time ""
    foreach time $times value $values {
        if {$last_time ne "" && $last_value < $level && $value >= $level} {
            lappend crossings [expr {$last_time + ($level - $last_value) * ($time - $last_time) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    return $crossings
}

# Value of a waveform at a time, by linear interpolation
proc offset::at {times values time} {
    set count [llength $times]
    if {$count == 0 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Columns of a wrdata file written with wr_singlescale and wr_vecnames
proc offset::read_waves {path names} {
    set handle [open $path]
    set header [gets $handle]
    set columns [lrange $header 1 end]
    foreach name $names {
        if {[lsearch -exact $columns $name] < 0} {
            close $handle
            error "no column $name in $path"
        }
    }
    set times {}
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set indices [lmap name $names {expr {[lsearch -exact $columns $name] + 1}}]
    while {[gets $handle line] >= 0} {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != [llength $columns] + 1} {
            close $handle
            error "garbled row in $path: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                close $handle
                error "garbled value '$value' in $path"
            }
        }
        lappend times [lindex $line 0]
        foreach name $names index $indices {
            dict lappend data $name [lindex $line $index]
        }
    }
    close $handle
    if {[llength $times] < 2} {
        error "no waveform rows in $path"
    }
    dict set data time $times
    return $data
}

# Decisions of one slicer, each read a fixed delay after its sampling edge
# Each decision is paired with the slicer's input at its own sampling edge. The delay must be
# longer than the slicer's clock to q and shorter than a clock period.
proc offset::decisions {waves clock output input half delay} {
    set times [dict get $waves time]
    set result {}
    foreach edge [rising $times [dict get $waves $clock] $half] {
        if {$edge + $delay > [lindex $times end]} {
            break
        }
        set level [at $times [dict get $waves $output] [expr {$edge + $delay}]]
        lappend result [list $edge [expr {$level > $half ? 1 : 0}] [at $times [dict get $waves $input] $edge]]
    }
    return $result
}

# Time average of a waveform between two times, by the trapezoidal rule
proc offset::average {times values start stop} {
    if {$stop <= $start} {
        error "an average needs a window, got $start to $stop"
    }
    set points [list [list $start [at $times $values $start]]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend points [list $time $value]
        }
    }
    lappend points [list $stop [at $times $values $stop]]
    set area 0.0
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] t0 v0
        lassign [lindex $points $index] t1 v1
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Sample standard deviation
proc offset::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a deviation needs two values or more, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}
