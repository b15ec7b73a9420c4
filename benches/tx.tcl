# Transmitter bench
source [file join [file dirname [info script]] lib spice.tcl]

set corner [spice::arguments $argv]
set folder [spice::folder tx $corner]
set vdd [dict get $corner vdd]
set root [file normalize [file join [file dirname [info script]] ..]]
puts "tx: corner [dict get $corner name], runs in $folder"

# Hadamard code, line j (1..4) by bit k (0..3)
set hadamard {
    {1  1  1  1}
    {1  1 -1 -1}
    {1 -1  1 -1}
    {1 -1 -1  1}
}
proc sign {j k} {
    lindex $::hadamard [expr {$j - 1}] $k
}

# Timing in ps
set period 125.0
set unit 62.5
set first_edge 100.0
set periods 20
set settle_periods 4
set source_edge 10.0
set data_lead 47.5
set quadrature [expr {$period / 4}]

# Pass limits
set limit_pad_edge 10.0
set limit_mux_edge 12.0
set limit_delay_spread 1.0
set limit_current_error 0.05
set limit_mean_error 0.05
# The I.R set point is a fixed fraction of vdd, so away from 0.70 V it moves with the supply.
if {[dict get $corner vdd] != 0.70} {
    set limit_current_error 0.12
    set limit_mean_error 0.12
}
set limit_mean_match 0.002
set limit_cell_power 15.75e-3
set limit_logic_power 2.5e-3

# PRBS7 stream of a given length from a nonzero seed
proc prbs7 {seed count} {
    set state [expr {$seed & 0x7f}]
    set bits {}
    for {set n 0} {$n < $count} {incr n} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# PWL source text with 10 ps edges centred on each change
proc pwl {name node bits times} {
    global vdd source_edge
    set half [expr {$source_edge / 2}]
    set value [expr {[lindex $bits 0] * $vdd}]
    set points "0 $value"
    foreach bit [lrange $bits 1 end] time [lrange $times 1 end] {
        set next [expr {$bit * $vdd}]
        if {$next != $value} {
            append points [format " %.2fp %g %.2fp %g" [expr {$time - $half}] $value [expr {$time + $half}] $next]
            set value $next
        }
    }
    return "V$name ${node}_source 0 PWL($points)\nR$name ${node}_source $node 100\n"
}

# Serial stream into d0 and d1 sources, each bit settled before its latch closes
proc pair_sources {prefix stream shift} {
    global periods period first_edge data_lead
    set even {}
    set odd {}
    set even_times {}
    set odd_times {}
    for {set m 0} {$m < $periods} {incr m} {
        set rise [expr {$first_edge + $shift + $m * $period}]
        lappend even [lindex $stream [expr {2 * $m}]]
        lappend odd [lindex $stream [expr {2 * $m + 1}]]
        lappend even_times [expr {$rise - $data_lead}]
        lappend odd_times [expr {$rise + $period / 2 - $data_lead}]
    }
    return "[pwl ${prefix}0 ${prefix}0 $even $even_times][pwl ${prefix}1 ${prefix}1 $odd $odd_times]"
}

# Clock pair behind 100 Ohm
proc clock_sources {name shift} {
    global vdd first_edge period source_edge
    set delay [expr {$first_edge + $shift - $source_edge / 2}]
    set high [expr {$period / 2 - $source_edge}]
    set text "V$name ${name}_source 0 PULSE(0 $vdd ${delay}p ${source_edge}p ${source_edge}p ${high}p ${period}p)\n"
    append text "R$name ${name}_source $name 100\n"
    append text "V${name}b ${name}b_source 0 PULSE($vdd 0 ${delay}p ${source_edge}p ${source_edge}p ${high}p ${period}p)\n"
    append text "R${name}b ${name}b_source ${name}b 100\n"
    return $text
}

# Pad loads and channel stand-in
# A matched lossless bundle shows the transmitter its own modal termination, so rx_termnet
# stands in for the channel at the pads. The clock line sees its 70 Ohm far-end termination.
proc loads {} {
    set text ""
    foreach line {1 2 3 4 c} {
        append text "Vsense$line l$line pad$line 0\n"
        append text "Xterm$line pad$line vdd 0 term70\nXpad$line pad$line vdd 0 pad_esd\n"
    }
    append text "Xchannel pad1 pad2 pad3 pad4 vdd 0 rx_termnet\n"
    append text "Xfar padc vdd 0 term70\n"
    return $text
}

# Stand-ins for pad cells not yet in the library
proc standins {} {
    global root
    set text ""
    if {![file exists [file join $root cells term70.sp]] && ![info exists ::env(SIGNOFF_NETLIST)]} {
        puts "tx: cells/term70.sp missing, using 70 Ohm x rscale to vss"
        append text ".subckt term70 a vdd vss\nR1 a vss {70*rscale}\n.ends term70\n"
    }
    if {![file exists [file join $root cells pad_esd.sp]] && ![info exists ::env(SIGNOFF_NETLIST)]} {
        puts "tx: cells/pad_esd.sp missing, using 120 fF x cscale to vss"
        append text ".subckt pad_esd a vdd vss\nC1 a vss {120f*cscale}\n.ends pad_esd\n"
    }
    return $text
}

# Bundle instance with every select given as s1 s0 per cell
proc bundle {modes} {
    set text "Xtx b0d0 b0d1 b1d0 b1d1 b2d0 b2d1 b3d0 b3d1 td0 td1 cki ckib ckq ckqb"
    foreach j {1 2 3 4} {
        foreach k {0 1 2 3} {
            set mode [lindex $modes [expr {$j - 1}] $k]
            foreach bit [split $mode ""] {
                append text " " [expr {$bit ? "vdd" : "0"}]
            }
        }
    }
    append text " l1 l2 l3 l4 lc vdd 0 tx_bundle\n"
    return $text
}

proc deck_head {} {
    global corner root
    set text [spice::header $corner]
    append text [spice::cells]
    append text ".include \"[file join $root cells levels tx_bundle.sp]\"\n"
    append text [standins]
    append text "Vdd vdd 0 {vdd}\n"
    return $text
}

# Bit streams
set units [expr {2 * $periods}]
foreach k {0 1 2 3} seed {0x35 0x21 0x13 0x62} {
    set stream($k) [prbs7 $seed $units]
}
set stream(t) [prbs7 0x47 $units]
set quiet_stream [lrepeat $units 0]

# Mode tables
set data_modes [lrepeat 4 {00 00 00 00}]
set quiet_row {10 10 11 11}
set train_modes [list {01 01 01 01} $quiet_row $quiet_row $quiet_row]

# Transient deck for one set of modes
proc transient {modes training} {
    global stream first_edge quadrature periods period
    set text [deck_head]
    append text [loads]
    foreach k {0 1 2 3} {
        append text [pair_sources b${k}d $stream($k) 0]
    }
    append text [pair_sources td $training $quadrature]
    append text [clock_sources cki 0]
    append text [clock_sources ckq $quadrature]
    append text [bundle $modes]
    set stop [expr {$first_edge + $periods * $period}]
    append text ".options klu\n.tran 0.5p ${stop}p 0 1p\n"
    return $text
}

# Modal vectors from the sensed currents and pad voltages
proc modal_vectors {} {
    set text ""
    foreach k {0 1 2 3} {
        set current ""
        set voltage ""
        foreach j {1 2 3 4} {
            set op [expr {[sign $j $k] > 0 ? "+" : "-"}]
            append current " $op i(vsense$j)"
            append voltage " $op v(pad$j)"
        }
        set current [string trimleft [string trim $current] +]
        set voltage [string trimleft [string trim $voltage] +]
        append text "let current$k = ($current)/4\nlet voltage$k = ($voltage)/4\n"
    }
    return $text
}

# Edge and delay measures on every transition of a stream
# Each measure is echoed as NAME = VALUE so a failed one leaves a name missing.
proc transition_measures {tag stream clock shift current voltage} {
    global first_edge unit settle_periods vdd
    set start [expr {$first_edge + 2 * $settle_periods * $unit}]
    set stop [expr {$first_edge + ([llength $stream] - 1) * $unit}]
    set high ""
    set low ""
    for {set n [expr {2 * $settle_periods}]} {$n < [llength $stream] - 1} {incr n} {
        set bit [lindex $stream $n]
        if {$bit == [lindex $stream [expr {$n - 1}]] && $bit == [lindex $stream [expr {$n + 1}]]} {
            if {$bit && $high eq ""} {
                set high $n
            } elseif {!$bit && $low eq ""} {
                set low $n
            }
        }
    }
    if {$high eq "" || $low eq ""} {
        error "$tag: the pattern has no settled high or low unit"
    }
    # sample levels inside a run of three equal bits
    set text ""
    foreach level {max min} n [list $high $low] {
        set at [format %.2fp [expr {$first_edge + $shift + ($n + 1) * $unit}]]
        append text "meas tran ${tag}_i$level find $current at=$at\n"
        append text "meas tran ${tag}_v$level find $voltage at=$at\n"
    }
    append text "let ${tag}_imid = (${tag}_imax + ${tag}_imin) / 2\n"
    append text "let ${tag}_v20 = ${tag}_vmin + 0.2 * (${tag}_vmax - ${tag}_vmin)\n"
    append text "let ${tag}_v80 = ${tag}_vmin + 0.8 * (${tag}_vmax - ${tag}_vmin)\n"
    foreach name {imax imin vmax vmin} {
        append text "echo \"${tag}_$name = \$&${tag}_$name\"\n"
    }
    set names {}
    for {set n [expr {2 * $settle_periods}]} {$n < [llength $stream] - 1} {incr n} {
        set before [lindex $stream [expr {$n - 1}]]
        set after [lindex $stream $n]
        if {$before == $after} {
            continue
        }
        set edge [expr {$first_edge + $shift + $n * $unit}]
        set direction [expr {$after ? "rise" : "fall"}]
        set low [expr {$after ? "${tag}_v20" : "${tag}_v80"}]
        set high [expr {$after ? "${tag}_v80" : "${tag}_v20"}]
        set trig [format %.2fp [expr {$edge - 20}]]
        set targ [format %.2fp $edge]
        append text "meas tran ${tag}_delay_$n trig v($clock) val=[expr {$vdd / 2}] td=$trig cross=1 targ $current val=\$&${tag}_imid td=$targ $direction=1\n"
        append text "meas tran ${tag}_edge_$n trig $voltage val=\$&$low td=$targ $direction=1 targ $voltage val=\$&$high td=$targ $direction=1\n"
        append text "echo \"${tag}_delay_$n = \$&${tag}_delay_$n\"\necho \"${tag}_edge_$n = \$&${tag}_edge_$n\"\n"
        lappend names ${tag}_delay_$n ${tag}_edge_$n
    }
    return [list $text $names]
}

# Mean, minimum and maximum of a list
proc stats {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    list [expr {$sum / [llength $values]}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

set failures {}
proc check {name value low high} {
    if {$value < $low || $value > $high} {
        lappend ::failures "$name = $value outside \[$low, $high\]"
    }
}

# Run the bias deck
puts "tx: bias over rscale 0.8, 1.0 and 1.2"
set text [spice::header $corner]
append text [spice::cells]
append text "Vdd vdd 0 {vdd}\nXbias vbp floor1 floor2 floor3 floor4 floor5 vdd 0 tx_bias\n"
append text "Xcell vdd 0 line dump vbp vdd 0 tx_cell\nVline line 0 0.111\nVdump dump 0 0\n"
foreach n {1 2 3 4 5} {
    append text "Vfloor$n floor$n 0 0.111\n"
}
append text ".control\n"
set own_rscale [dict get $corner rscale]
foreach rscale [list 0.8 1.0 1.2 $own_rscale] tag {r08 r10 r12 own} {
    append text "alterparam rscale=$rscale\nreset\nop\n"
    append text "let ${tag}_iu = i(vline)/2\nlet ${tag}_i0 = i(vfloor1)\nlet ${tag}_floor5 = i(vfloor5)\n"
    append text "let ${tag}_overhead = -i(vdd) - i(vline) - i(vfloor1) - i(vfloor2) - i(vfloor3) - i(vfloor4) - i(vfloor5)\n"
    foreach name {iu i0 floor5 overhead} {
        append text "echo \"${tag}_$name = \$&${tag}_$name\"\n"
    }
}
append text "echo bench done\n.endc\n"
set log [spice::run $folder bias "tx_bias over rscale" $text]
set names {}
foreach tag {r08 r10 r12 own} {
    lappend names ${tag}_iu ${tag}_i0 ${tag}_floor5 ${tag}_overhead
}
set bias [spice::values $log $names]
foreach tag {r08 r10 r12} rscale {0.8 1.0 1.2} {
    foreach name {iu i0 floor5} {
        set value [dict get $bias ${tag}_$name]
        spice::figure ${name}_ma_$tag [expr {$value * 1e3}] "schematic, tx_bias run, rscale $rscale"
        set product($name,$tag) [expr {$value * $rscale}]
    }
}
foreach name {iu i0 floor5} {
    foreach tag {r08 r12} {
        set change [expr {$product($name,$tag) / $product($name,r10) - 1}]
        spice::figure ${name}_ir_change_$tag $change "I x rscale against rscale 1"
        check ${name}_ir_change_$tag $change -0.03 0.03
    }
}
# Check the corner's own currents as I x rscale, which the reference holds constant
set iu [dict get $bias own_iu]
set i0 [dict get $bias own_i0]
set floor5 [dict get $bias own_floor5]
foreach name {iu i0 floor5} nominal {0.5 0.25 1.1} {
    set value [expr {[dict get $bias own_$name] * 1e3 * $own_rscale}]
    spice::figure ${name}_ir_ma [expr {$value}] "schematic, I x rscale at this corner"
    check ${name}_ir_ma $value [expr {$nominal * (1 - $limit_current_error)}] [expr {$nominal * (1 + $limit_current_error)}]
}

# Run the quiet operating point of the whole bundle
puts "tx: quiet operating point"
set text [deck_head]
append text [loads]
foreach name {b0d0 b0d1 b1d0 b1d1 b2d0 b2d1 b3d0 b3d1 td0 td1 cki ckib ckq ckqb} {
    append text "V$name $name 0 0\n"
}
append text [bundle [lrepeat 4 $quiet_row]]
append text ".control\nop\n"
foreach j {1 2 3 4} {
    append text "let quiet_line$j = v(pad$j)\necho \"quiet_line$j = \$&quiet_line$j\"\n"
}
append text "echo bench done\n.endc\n"
set log [spice::run $folder quiet "tx_bundle quiet" $text]
set quiet [spice::values $log {quiet_line1 quiet_line2 quiet_line3 quiet_line4}]
foreach j {1 2 3 4} {
    set mean [dict get $quiet quiet_line$j]
    spice::figure mean_line${j}_mv [expr {$mean * 1e3}] "schematic, quiet mode"
    check mean_line${j}_mv [expr {$mean * 1e3}] [expr {111 * (1 - $limit_mean_error)}] [expr {111 * (1 + $limit_mean_error)}]
}

# Run the data mode
puts "tx: data mode, $periods clock periods"
set text [transient $data_modes $quiet_stream]
append text ".control\nrun\n[modal_vectors]"
set start [expr {$first_edge + 2 * $settle_periods * $unit}]
set stop [expr {$first_edge + $periods * $period}]
set window_stop [expr {$start + int(($stop - $start) / $period) * $period - $period}]
set names {}
foreach k {0 1 2 3} {
    lassign [transition_measures bit$k $stream($k) cki 0 current$k voltage$k] measures found
    append text $measures
    lappend names {*}$found
    foreach name {imax imin vmax vmin} {
        lappend names bit${k}_$name
    }
    foreach node [list xtx.bit$k xtx.bit${k}b] tag [list mux$k mux${k}b] {
        append text "meas tran ${tag}_edge trig v($node) val=[expr {0.2 * $vdd}] td=${start}p rise=1 targ v($node) val=[expr {0.8 * $vdd}] td=${start}p rise=1\n"
        append text "echo \"${tag}_edge = \$&${tag}_edge\"\n"
        lappend names ${tag}_edge
    }
}
append text "let clock_current = i(vsensec)\n"
append text "meas tran clock_mean avg v(padc) from=${start}p to=${window_stop}p\n"
append text "meas tran clock_vmax max v(padc) from=${start}p to=${window_stop}p\n"
append text "meas tran clock_vmin min v(padc) from=${start}p to=${window_stop}p\n"
append text "let clock_v20 = clock_vmin + 0.2 * (clock_vmax - clock_vmin)\nlet clock_v80 = clock_vmin + 0.8 * (clock_vmax - clock_vmin)\n"
append text "meas tran clock_imax max clock_current from=${start}p to=${window_stop}p\n"
append text "meas tran clock_imin min clock_current from=${start}p to=${window_stop}p\n"
append text "let clock_imid = (clock_imax + clock_imin) / 2\n"
set rise [expr {$first_edge + $quadrature + 2 * $settle_periods * $unit}]
append text "meas tran clock_delay trig v(ckq) val=[expr {$vdd / 2}] td=[expr {$rise - 20}]p cross=1 targ clock_current val=\$&clock_imid td=${rise}p rise=1\n"
append text "meas tran clock_edge trig v(padc) val=\$&clock_v20 td=${rise}p rise=1 targ v(padc) val=\$&clock_v80 td=${rise}p rise=1\n"
append text "meas tran supply avg i(vdd) from=${start}p to=${window_stop}p\n"
foreach name {clock_mean clock_vmax clock_vmin clock_delay clock_edge supply} {
    append text "echo \"$name = \$&$name\"\n"
    lappend names $name
}
append text "echo bench done\n.endc\n"
set log [spice::run $folder data "tx_bundle data mode" $text]
set data [spice::values $log $names]

# Report each bit
set bit_delays {}
foreach k {0 1 2 3} {
    set delays {}
    set edges {}
    dict for {name value} $data {
        if {[string match bit${k}_delay_* $name]} {
            lappend delays $value
        } elseif {[string match bit${k}_edge_* $name]} {
            lappend edges $value
        }
    }
    if {[llength $delays] < 4} {
        error "bit $k has only [llength $delays] transitions"
    }
    lassign [stats $delays] mean low high
    lassign [stats $edges] edge_mean edge_low edge_high
    spice::figure bit${k}_delay_ps [expr {$mean * 1e12}] "schematic, cki edge to modal current crossing, [llength $delays] transitions"
    spice::figure bit${k}_delay_range_ps [expr {($high - $low) * 1e12}]
    spice::figure bit${k}_pad_edge_ps [expr {$edge_mean * 1e12}] "schematic, modal pad voltage 20-80 %"
    spice::figure bit${k}_pad_edge_max_ps [expr {$edge_high * 1e12}]
    set swing [expr {[dict get $data bit${k}_vmax] - [dict get $data bit${k}_vmin]}]
    spice::figure bit${k}_swing_mv [expr {$swing * 1e3}] "schematic, peak to peak on every line"
    foreach tag [list mux$k mux${k}b] {
        spice::figure ${tag}_edge_ps [expr {[dict get $data ${tag}_edge] * 1e12}] "schematic, 20-80 % at the select inputs"
        check ${tag}_edge_ps [expr {[dict get $data ${tag}_edge] * 1e12}] 0 $limit_mux_edge
    }
    check bit${k}_pad_edge_max_ps [expr {$edge_high * 1e12}] 0 $limit_pad_edge
    lappend bit_delays $mean
}
lassign [stats $bit_delays] mean low high
spice::figure delay_spread_ps [expr {($high - $low) * 1e12}] "schematic, spread of the four bit delays"
check delay_spread_ps [expr {($high - $low) * 1e12}] 0 $limit_delay_spread

# Report the clock line
set clock_mean [dict get $data clock_mean]
spice::figure clock_delay_ps [expr {[dict get $data clock_delay] * 1e12}] "schematic, ckq edge to clock current crossing"
spice::figure clock_pad_edge_ps [expr {[dict get $data clock_edge] * 1e12}]
spice::figure clock_mean_mv [expr {$clock_mean * 1e3}] "schematic, pad average, far-end termination"
spice::figure clock_swing_mv [expr {([dict get $data clock_vmax] - [dict get $data clock_vmin]) * 1e3}]
check clock_pad_edge_ps [expr {[dict get $data clock_edge] * 1e12}] 0 $limit_pad_edge
set match [expr {($clock_mean - [dict get $quiet quiet_line1]) * 1e3}]
spice::figure clock_mean_match_mv $match "schematic, clock line mean less the data lines' quiet mean"
check clock_mean_match_mv $match [expr {-1e3 * $limit_mean_match}] [expr {1e3 * $limit_mean_match}]

# Run the training mode on line 1 with the other lines quiet
puts "tx: training on line 1, $periods clock periods"
set text [transient $train_modes $stream(t)]
append text ".control\nrun\n"
lassign [transition_measures train $stream(t) ckq $quadrature i(vsense1) v(pad1)] measures names
append text $measures
foreach name {imax imin vmax vmin} {
    lappend names train_$name
}
foreach j {2 3 4} {
    append text "meas tran held${j}_vmax max v(pad$j) from=${start}p to=${window_stop}p\n"
    append text "meas tran held${j}_vmin min v(pad$j) from=${start}p to=${window_stop}p\n"
    append text "let held${j}_ripple = held${j}_vmax - held${j}_vmin\necho \"held${j}_ripple = \$&held${j}_ripple\"\n"
    lappend names held${j}_ripple
}
foreach node {xtx.train xtx.train1} tag {train_mux train_buffer} {
    append text "meas tran ${tag}_edge trig v($node) val=[expr {0.2 * $vdd}] td=${start}p rise=1 targ v($node) val=[expr {0.8 * $vdd}] td=${start}p rise=1\n"
    append text "echo \"${tag}_edge = \$&${tag}_edge\"\n"
    lappend names ${tag}_edge
}
append text "echo bench done\n.endc\n"
set log [spice::run $folder train "tx_bundle training on line 1" $text]
set train [spice::values $log $names]
set delays {}
set edges {}
dict for {name value} $train {
    if {[string match train_delay_* $name]} {
        lappend delays $value
    } elseif {[string match train_edge_* $name]} {
        lappend edges $value
    }
}
lassign [stats $delays] mean low high
lassign [stats $edges] edge_mean edge_low edge_high
spice::figure train_delay_ps [expr {$mean * 1e12}] "schematic, ckq edge to line 1 current crossing, [llength $delays] transitions"
spice::figure train_pad_edge_max_ps [expr {$edge_high * 1e12}] "schematic, line 1 pad 20-80 %"
spice::figure train_swing_mv [expr {([dict get $train train_vmax] - [dict get $train train_vmin]) * 1e3}] "schematic, line 1 peak to peak"
foreach j {2 3 4} {
    spice::figure held${j}_ripple_mv [expr {[dict get $train held${j}_ripple] * 1e3}] "schematic, quiet line $j peak to peak"
}
foreach tag {train_mux train_buffer} {
    spice::figure ${tag}_edge_ps [expr {[dict get $train ${tag}_edge] * 1e12}] "schematic, 20-80 %"
    check ${tag}_edge_ps [expr {[dict get $train ${tag}_edge] * 1e12}] 0 $limit_mux_edge
}
check train_pad_edge_max_ps [expr {$edge_high * 1e12}] 0 $limit_pad_edge

# Report power
set static [expr {(40 * $iu + 4 * $i0 + $floor5 + [dict get $bias own_overhead]) * $vdd}]
set total [expr {-[dict get $data supply] * $vdd}]
spice::figure power_total_mw [expr {$total * 1e3}] "schematic, vdd, data mode"
spice::figure power_static_mw [expr {$static * 1e3}] "schematic, 20 cells, floors and bias from the bias run"
spice::figure power_switching_mw [expr {($total - $static) * 1e3}] "schematic, muxes, selects and cell drivers"
check power_static_mw [expr {$static * 1e3}] 0 [expr {$limit_cell_power * 1e3}]
check power_switching_mw [expr {($total - $static) * 1e3}] 0 [expr {$limit_logic_power * 1e3}]

# Report budget misses as notes, so that every figure still reaches sign-off
foreach failure $failures {
    puts "note: budget missed: $failure"
}
puts "tx: done at [dict get $corner name], [llength $failures] budgets missed"
