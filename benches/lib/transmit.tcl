# Transmitter currents from its netlists

namespace eval transmit {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # cell current of one source finger at tt: the replica's 50 uA, 2 IU for 20 fingers at 0.5 mA
    variable finger 50e-6
    variable hadamard {{1 1 1 1} {1 1 -1 -1} {1 -1 1 -1} {1 -1 -1 1}}
}

# Source fingers of each bit's cells, the clock cells and the floors, as the netlists give them
# Every line must give a bit's cells the same fingers, because the code needs one IU per bit.
proc transmit::fingers {} {
    variable root
    set handle [open [file join $root cells levels tx_bundle.sp]]
    set bundle [read $handle]
    close $handle
    set bits {}
    foreach bit {0 1 2 3} {
        set found {}
        foreach line {1 2 3 4} {
            if {![regexp -line "^Xcell$line$bit .* tx_cell fingers=(\\d+)" $bundle -> count]} {
                error "tx_bundle has no tx_cell with its fingers for line $line, bit $bit"
            }
            lappend found $count
        }
        if {[llength [lsort -unique $found]] != 1} {
            error "tx_bundle gives bit $bit's cells different fingers on its lines: $found"
        }
        lappend bits [lindex $found 0]
    }
    set clock {}
    foreach {-> count} [regexp -all -inline -line {^Xcell_clock\d .* tx_cell fingers=(\d+)} $bundle] {
        lappend clock $count
    }
    if {[llength $clock] != 4} {
        error "tx_bundle has [llength $clock] clock cells with their fingers, not 4"
    }

    set handle [open [file join $root cells tx_bias.sp]]
    set bias [read $handle]
    close $handle
    foreach {name node} {floor floor1 clock_floor floor5} {
        if {![regexp -line "^N${node}_source \\S+ vbp vdd vdd pmos_lvt nfin=8 nf=(\\d+)" $bias -> $name]} {
            error "tx_bias has no 8-fin source fingers for $node"
        }
    }
    return [dict create bits $bits clock $clock floor $floor clock_floor $clock_floor]
}

# Currents at tt in A: IU of each bit, I0, and the clock line's low and high current
proc transmit::currents {} {
    variable finger
    set fingers [fingers]
    set iu [lmap count [dict get $fingers bits] {expr {$count * $finger / 2.0}}]
    set clock_low [expr {[dict get $fingers clock_floor] * $finger}]
    set clock_high $clock_low
    foreach count [dict get $fingers clock] {
        set clock_high [expr {$clock_high + $count * $finger}]
    }
    return [dict create iu $iu i0 [expr {[dict get $fingers floor] * $finger}] clock_low $clock_low clock_high $clock_high]
}

# Line current at tt in A for the four bits' levels (+1 or -1): I0 plus IU_k (1 + T_jk d_k)
proc transmit::line_current {currents line levels} {
    variable hadamard
    set sum [dict get $currents i0]
    foreach iu [dict get $currents iu] row $hadamard level $levels {
        set sum [expr {$sum + $iu * (1 + [lindex $row [expr {$line - 1}]] * $level)}]
    }
    return $sum
}

# A current as a SPICE value that follows vdd and 1/rscale, as the I.R-constant bias makes it
proc transmit::value {amperes} {
    return "{[format %.6g $amperes]*vdd/0.7/rscale}"
}
