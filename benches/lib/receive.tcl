# Receive path measurements

namespace eval receive {
    variable hadamard {t0 {1 1 1 1} t1 {1 1 -1 -1} t2 {1 -1 1 -1} t3 {1 -1 -1 1}}
    # Vth sigma of a one-fin device (V)
    variable sigma_fin 0.015
}

# Value of a key, or an error that names it
proc receive::need {values key} {
    if {![dict exists $values $key]} {
        error "no value for '$key'"
    }
    set value [dict get $values $key]
    if {![string is double -strict $value]} {
        error "value of '$key' is not a number: $value"
    }
    return $value
}

# Gain of each decoder input from the DC steps, with the lane's wiring undone
# values holds dec<bit>_<line>_up/down and buf<line>_up/down; a correctly wired input comes out
# positive.
proc receive::input_gains {values bit mode} {
    variable hadamard
    set gains {}
    foreach line {1 2 3 4} sign [dict get $hadamard $mode] {
        set output [expr {[need $values dec${bit}_${line}_up] - [need $values dec${bit}_${line}_down]}]
        set buffer [expr {[need $values buf${line}_up] - [need $values buf${line}_down]}]
        if {$buffer == 0} {
            error "line $line's buffer output does not move"
        }
        lappend gains [expr {$sign * $output / $buffer}]
    }
    return $gains
}

# Cursor, pre- and post-cursor of one bit's own pulse, and the other modes' pulses against it
# values holds base_<pulse>_<bit>, high_<pulse>_<bit>, low_<pulse>_<bit>, and pre_<bit> and
# post_<bit> for the bit's own pulse. A pulse of d from -1 to +1 swings twice the cursor.
# The eye is the cursor less |pre|, |post| and every other mode's peak swing, each taken at its
# worst instant, so it is a bound below the eye that a slicer sees.
proc receive::pulse_figures {values bit} {
    set base [need $values base_${bit}_$bit]
    set cursor [expr {([need $values high_${bit}_$bit] - $base) / 2}]
    if {$cursor <= 0} {
        error "bit $bit's own pulse does not rise ([format %.4g $cursor] V)"
    }
    set pre [expr {([need $values pre_$bit] - $base) / 2}]
    set post [expr {([need $values post_$bit] - $base) / 2}]

    # other modes, the largest and their sum
    set worst 0.0
    set total 0.0
    set from ""
    foreach other {0 1 2 3} {
        if {$other == $bit} {
            continue
        }
        set reference [need $values base_${other}_$bit]
        set rise [expr {[need $values high_${other}_$bit] - $reference}]
        set fall [expr {$reference - [need $values low_${other}_$bit]}]
        set swing [expr {max($rise, $fall, 0.0) / 2}]
        set total [expr {$total + $swing}]
        if {$swing > $worst} {
            set worst $swing
            set from $other
        }
    }

    set eye [expr {$cursor - abs($pre) - abs($post) - $total}]
    return [dict create cursor $cursor pre $pre post $post \
        xtalk_pct [expr {100 * $worst / $cursor}] from $from xtalk_sum $total eye $eye]
}

# Sample standard deviation of a list of numbers
proc receive::sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs at least two values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# Standard normal number from Tcl's seeded generator
proc receive::gaussian {} {
    set uniform [expr {max(rand(), 1e-12)}]
    return [expr {sqrt(-2 * log($uniform)) * cos(2 * acos(-1) * rand())}]
}

# A cell's subcircuit text under a new name, every device with its own Vth shift
# The shift is sigma_fin/sqrt(nfin*nf) times a draw from the generator as seeded by the caller.
# A device line without nfin and nf is an error, because its sigma would be unknown.
proc receive::mismatched {text cell name} {
    variable sigma_fin
    set lines {}
    set devices 0
    foreach line [split $text \n] {
        if {[regexp {^\.(subckt|ends) } $line]} {
            regsub -- "(^\\.(subckt|ends) )${cell}(\\s|\$)" $line "\\1$name\\3" line
        } elseif {[regexp {^[Nn]\S+ } $line]} {
            if {![regexp {nfin=(\d+) nf=(\d+)} $line -> nfin nf]} {
                error "device without nfin and nf in $cell: $line"
            }
            set shift [format %.6f [expr {$sigma_fin / sqrt($nfin * $nf) * [gaussian]}]]
            regsub {\$.*$} $line "" line
            set line "[string trimright $line] delvtrand=$shift"
            incr devices
        }
        lappend lines $line
    }
    if {$devices == 0} {
        error "no device in $cell"
    }
    return [join $lines \n]
}
