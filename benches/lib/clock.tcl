# Clock path decks and measures

namespace eval clock {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable period 125e-12
    # clock line tone at the RX pad (V), from the lane's clock line run at tt
    variable mean 0.103
    variable amplitude 0.0526
    # route from the driver to eight slicer clock inputs on each phase (F, before wirex and cscale)
    variable route 8f
    variable slicers 8
    # Every transient runs 14 periods before its three measured cycles, because rx_c2c's input
    # coupling takes about 2 ns to settle at ss_cold and code 31, where the delay is 3.5 ps short
    # after 0.5 ns and still 0.2 ps off after 1.5 ns.
    variable settle_periods 14
    variable cycles 3
    # decoder output level at the slicer inputs (V)
    variable common 0.19
}

# Code sources of one bus, driven as CMOS levels
proc clock::code_sources {prefix width} {
    set text ""
    for {set bit 0} {$bit < $width} {incr bit} {
        append text "v$prefix$bit $prefix$bit 0 0\n"
    }
    return $text
}

# Control lines that set one bus to a code
proc clock::set_code {corner prefix width code} {
    return [deskew::set_code $corner $code $prefix $width]
}

# Clock line tone through its 70 Ohm line and termination, ref from rx_ref on the quiet mean
proc clock::tone {} {
    variable mean
    variable amplitude
    variable period
    set frequency [expr {1.0 / $period}]
    return "
vline drive 0 sin([expr {2 * $mean}] [expr {2 * $amplitude}] $frequency 0 0 0)
rline drive in {70*rscale}
Xterm in vdd 0 term70
vclock clockdrive 0 [expr {2 * $mean}]
rclock clockdrive clk {70*rscale}
Xclockterm clk vdd 0 term70
vref vddref 0 {vdd}
Xref clk ref vddref 0 rx_ref
"
}

# rx_clkbuf, rx_c2c and sixteen slicer clock inputs with their route
# The slicers' data inputs sit 10 mV apart through 1 kOhm, except where the caller gives even
# slicers their own inputs, and one rx_trim at its middle code serves every trim input.
proc clock::path {{inputs {}}} {
    variable route
    variable slicers
    variable common
    set text "vdd vdd 0 {vdd}
vclkbuf vddclk 0 {vdd}
vc2c vddc2c 0 {vdd}
vslicer vddslice 0 {vdd}
[code_sources code 5][code_sources duty 4]
Xclk in ref code0 code1 code2 code3 code4 ckp ckn vddclk 0 rx_clkbuf
Xc2c ckp ckn duty0 duty1 duty2 duty3 ck ckb vddc2c 0 rx_c2c
Croute_ck ck 0 {$route*wirex*cscale}
Croute_ckb ckb 0 {$route*wirex*cscale}
vinputp inputp 0 [expr {$common + 0.005}]
vinputn inputn 0 [expr {$common - 0.005}]
Xtrim 0 0 0 0 0 0 vdd trimp trimn vdd 0 rx_trim
"
    for {set index 0} {$index < $slicers} {incr index} {
        foreach side {e o} phase {ck ckb} {
            set name $index$side
            if {$side eq "e" && [dict exists $inputs $index]} {
                lassign [dict get $inputs $index] plus minus
            } else {
                set plus inputp
                set minus inputn
            }
            append text "Rp$name $plus p$name {1k*rscale}\nRn$name $minus n$name {1k*rscale}\n"
            append text "Xslice$name p$name n$name $phase trimp trimn q$name qb$name vddslice 0 rx_slicer\n"
        }
    }
    return $text
}

# Measure lines for one transient: each cycle's input, buffer and ck crossings, swing and power
proc clock::measure_lines {corner tag} {
    variable settle_periods
    variable cycles
    variable period
    set settle [expr {$settle_periods * $period}]
    set half [expr {[dict get $corner vdd] / 2.0}]
    set stop [expr {$settle + ($cycles + 2.5) * $period}]
    set text "tran 1p [format %.4g $stop]\nlet din = v(in)-v(ref)\nlet dbuf = v(ckp)-v(ckn)\n"
    append text "meas tran cklow_$tag min v(ck) from=$settle to=$stop\nmeas tran ckhigh_$tag max v(ck) from=$settle to=$stop\n"
    append text "meas tran iclk_$tag avg i(vclkbuf) from=$settle to=$stop\nmeas tran ic2c_$tag avg i(vc2c) from=$settle to=$stop\n"
    append text "meas tran swing_$tag pp dbuf from=$settle to=$stop\n"
    append text "echo \"cklow_$tag = \$&cklow_$tag\"\necho \"ckhigh_$tag = \$&ckhigh_$tag\"\necho \"swing_$tag = \$&swing_$tag\"\n"
    append text "echo \"iclk_$tag = \$&iclk_$tag\"\necho \"ic2c_$tag = \$&ic2c_$tag\"\n"
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set name ${tag}_$cycle
        append text "meas tran tin_$name when din=0 rise=$cycle td=$settle\n"
        append text "meas tran tbuf_$name when dbuf=0 rise=1 td=tin_$name\n"
        append text "meas tran tck_$name when v(ck)=$half rise=1 td=tbuf_$name\n"
        append text "meas tran tckf_$name when v(ck)=$half fall=1 td=tck_$name\n"
        append text "meas tran tckb_$name when v(ckb)=$half rise=1 td=tck_$name\n"
        foreach what {tin tbuf tck tckf tckb} {
            append text "echo \"${what}_$name = \$&${what}_$name\"\n"
        }
    }
    return $text
}

# Names that the measure lines of one transient print
proc clock::names {tag} {
    variable cycles
    set names {}
    foreach what {cklow ckhigh swing iclk ic2c} {
        lappend names ${what}_$tag
    }
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        foreach what {tin tbuf tck tckf tckb} {
            lappend names ${what}_${tag}_$cycle
        }
    }
    return $names
}

# Delays, high time, ck against ckb, swing and power of one measured transient
proc clock::results {corner values tag} {
    variable cycles
    variable period
    foreach name [names $tag] {
        if {![dict exists $values $name]} {
            error "no value for $name in the ngspice log"
        }
    }
    set sums {buffer 0.0 c2c 0.0 high 0.0 skew 0.0 ck 0.0}
    for {set cycle 1} {$cycle <= $cycles} {incr cycle} {
        set name ${tag}_$cycle
        foreach what {tin tbuf tck tckf tckb} {
            set $what [dict get $values ${what}_$name]
        }
        dict set sums buffer [expr {[dict get $sums buffer] + $tbuf - $tin}]
        dict set sums c2c [expr {[dict get $sums c2c] + $tck - $tbuf}]
        dict set sums high [expr {[dict get $sums high] + $tckf - $tck - $period / 2}]
        dict set sums skew [expr {[dict get $sums skew] + $tckb - $tck - $period / 2}]
        dict set sums ck [expr {[dict get $sums ck] + $tck}]
    }
    set result {}
    dict for {key sum} $sums {
        dict set result $key [expr {$sum / $cycles}]
    }
    set vdd [dict get $corner vdd]
    dict set result low [dict get $values cklow_$tag]
    dict set result input [expr {[dict get $values swing_$tag] / 2}]
    dict set result high_level [dict get $values ckhigh_$tag]
    dict set result clkbuf_mw [expr {-[dict get $values iclk_$tag] * $vdd * 1e3}]
    dict set result c2c_mw [expr {-[dict get $values ic2c_$tag] * $vdd * 1e3}]
    return $result
}

# Tail devices of a cell file: PMOS with the source on vdd, or NMOS with it on vss, whose drain
# is the source of another device of the same kind
proc clock::tails {cell} {
    variable root
    set handle [open [file join $root cells $cell.sp]]
    set text [read $handle]
    close $handle
    set devices {}
    foreach line [split $text \n] {
        if {[regexp {^(N\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(pmos_lvt|nmos_lvt)} $line -> name drain gate source bulk model]} {
            lappend devices [list $name $drain $source $model]
        }
    }
    set tails {}
    foreach device $devices {
        lassign $device name drain source model
        set rail [expr {$model eq "pmos_lvt" ? "vdd" : "vss"}]
        if {$source ne $rail} {
            continue
        }
        foreach other $devices {
            if {[lindex $other 2] eq $drain && [lindex $other 3] eq $model} {
                lappend tails [list $name $drain $rail]
                break
            }
        }
    }
    return $tails
}

# Operating point lines that print each tail's headroom under an instance path
proc clock::tail_lines {cell instance supply} {
    set text ""
    foreach tail [tails $cell] {
        lassign $tail name node rail
        set key [string tolower "vsd_[string map {. _} $instance]_$name"]
        if {$rail eq "vdd"} {
            append text "let $key = v($supply)-v($instance.$node)\n"
        } else {
            append text "let $key = v($instance.$node)\n"
        }
        append text "echo \"$key = \$&$key\"\n"
        lappend ::clock::tail_names $key
    }
    return $text
}
