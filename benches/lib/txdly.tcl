# Launch delay measurements

namespace eval txdly {
    # bits after the first edge: a rise after a long run of zeros, a lone zero and a lone one,
    # then rises and falls into runs of two or more for the pad edges
    variable bits {1 1 1 1 0 1 0 0 1 1 0 0 0 0}
    variable unit 62.5
    variable first_edge 60.0
    variable source_edge 10.0
}

# Transitions of the pattern as a list of bit index and direction
proc txdly::transitions {} {
    variable bits
    set result {}
    set previous 0
    set index 0
    foreach bit $bits {
        if {$bit != $previous} {
            lappend result $index [expr {$bit ? "rise" : "fall"}]
            set previous $bit
        }
        incr index
    }
    return $result
}

# Count of each transition among those of its own direction, from 1
proc txdly::ordinals {} {
    set counts [dict create rise 0 fall 0]
    set result {}
    foreach {index direction} [transitions] {
        dict incr counts $direction
        lappend result $index [dict get $counts $direction]
    }
    return $result
}

# Transitions that lead into a run of two or more equal bits
proc txdly::into_runs {} {
    variable bits
    set result {}
    foreach {index direction} [transitions] {
        if {[lindex $bits $index] == [lindex $bits [expr {$index + 1}]]} {
            lappend result $index $direction
        }
    }
    return $result
}

# Time in ps of the middle of a bit's leading edge at the source
proc txdly::edge_time {index} {
    variable unit
    variable first_edge
    return [expr {$first_edge + $index * $unit}]
}

# PWL points of the data (or, inverted, its complement) with edges centred on each change
proc txdly::pwl {vdd inverted} {
    variable bits
    variable source_edge
    set half [expr {$source_edge / 2}]
    set value [expr {$inverted ? $vdd : 0}]
    set points "0 $value"
    foreach {index direction} [transitions] {
        set time [edge_time $index]
        set next [expr {($direction eq "rise") != $inverted ? $vdd : 0}]
        append points [format " %.2fp %g %.2fp %g" [expr {$time - $half}] $value [expr {$time + $half}] $next]
        set value $next
    }
    return $points
}

# Checked list of one delay per code, in code order
proc txdly::check_delays {delays} {
    if {[llength $delays] != 32} {
        error "txdly: [llength $delays] delays, one for each of the 32 codes expected"
    }
    foreach delay $delays {
        if {![string is double -strict $delay]} {
            error "txdly: delay '$delay' is not a number"
        }
    }
}

# Largest step between adjacent codes, its upper code, the range and every code whose delay
# does not rise above the code below it
proc txdly::summary {delays} {
    check_delays $delays
    set step 0.0
    set step_code 1
    set falls {}
    for {set code 1} {$code < 32} {incr code} {
        set change [expr {[lindex $delays $code] - [lindex $delays [expr {$code - 1}]]}]
        if {abs($change) > $step} {
            set step [expr {abs($change)}]
            set step_code $code
        }
        if {$change <= 0} {
            lappend falls $code
        }
    }
    set range [expr {[lindex $delays 31] - [lindex $delays 0]}]
    return [dict create step $step step_code $step_code range $range falls $falls]
}

# Code whose delay above code 0 is nearest a target, from a dict of code and delay that holds
# code 0; the lower code wins a tie
proc txdly::nearest_code {delays target} {
    if {![dict exists $delays 0]} {
        error "txdly: no delay for code 0"
    }
    dict for {code delay} $delays {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "txdly: '$code' is not a code"
        }
        if {![string is double -strict $delay]} {
            error "txdly: delay '$delay' of code $code is not a number"
        }
    }
    set base [dict get $delays 0]
    set best 0
    set distance [expr {abs($target)}]
    foreach code [lsort -integer [dict keys $delays]] {
        set here [expr {abs([dict get $delays $code] - $base - $target)}]
        if {$here < $distance} {
            set best $code
            set distance $here
        }
    }
    return $best
}

# Mean, smallest and largest of a list of numbers
proc txdly::stats {values} {
    if {![llength $values]} {
        error "txdly: no values"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "txdly: value '$value' is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    list [expr {$sum / [llength $values]}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}
