#!/usr/bin/env tclsh
# Launch delay bench

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib nodeset.tcl]
source [file join $here lib txdly.tcl]

# The lane's block run: the delay of a few codes at this corner, no budgets
set lane_codes {}
set words {}
foreach word $argv {
    if {$word eq "lane"} {
        set lane_codes {0 2 4 8 10 12 14 16 20 31}
    } else {
        lappend words $word
    }
}
set corner [spice::arguments $words]
set folder [spice::folder txdly $corner]
set root [file normalize [file join $here ..]]
puts "txdly: corner [dict get $corner name] ($corner), runs in $folder"

# Budgets
# A missed budget is printed as a note, while a run or a measure that fails stops the bench.
set missed {}
proc budget {text} {
    global missed
    lappend missed $text
}
set limit_step 2.0
set limit_range 24.0
set limit_drift 2.0
set limit_pad_edge 10.0
set limit_power 0.1
set drift_target 12.0

# Transition rates for power: alternating bits at 8 Gb/s, and the clock line's 8 GHz tone
set data_rate 8e9
set clock_rate 16e9

# Pads, terminations and the bundle stand-in
# Line 1 carries the cell under test. The other lines and the clock line carry only their
# floors, and rx_termnet stands in for the matched bundle as in the transmitter bench. A
# reference cell, driven by its own select without a delay, sees a copy of the bundle.
proc loads {} {
    set text "Vsense l1 pad1 0\n"
    foreach line {1 2 3 4 c r1 r2 r3 r4} {
        append text "Xterm$line pad$line vdd 0 term70\nXpad$line pad$line vdd 0 pad_esd\n"
    }
    append text "Xchannel pad1 pad2 pad3 pad4 vdd 0 rx_termnet\nXfar padc vdd 0 term70\n"
    append text "Xchannel_reference padr1 padr2 padr3 padr4 vdd 0 rx_termnet\nVsense_reference lr1 padr1 0\n"
    return $text
}

# Nodes of the select, the delay and the cell, in their instance order
set instances {
    xsel {d db 0 vdd 0 0 y yb vdd 0} tx_sel
    xdly {y yb code0 code1 code2 code3 code4 vbp delayed delayedb vdddly 0} tx_dly
    xcell {delayed delayedb l1 0 vbp vdd 0} tx_cell
    xsel_reference {d db 0 vdd 0 0 yr ybr vdd 0} tx_sel
    xcell_reference {yr ybr lr1 0 vbp vdd 0} tx_cell
}

# Circuit of one corner, with every code input at 0
proc circuit {corner} {
    global instances
    set vdd [dict get $corner vdd]
    set text [spice::header $corner]
    append text [spice::cells]
    append text "Vdd vdd 0 {vdd}\nVdly vdddly 0 {vdd}\n"
    append text "Vd d_source 0 PWL([txdly::pwl $vdd 0])\nRd d_source d 100\n"
    append text "Vdb db_source 0 PWL([txdly::pwl $vdd 1])\nRdb db_source db 100\n"
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "Vcode$bit code${bit}_source 0 0\nRcode$bit code${bit}_source code$bit 100\n"
    }
    foreach {name nodes cell} $instances {
        append text "$name $nodes $cell\n"
    }
    append text "Xbias vbp pad1 pad2 pad3 pad4 padc vdd 0 tx_bias\n"
    append text [loads]
    return $text
}

# Start values: logic levels from the transistors, bias and lines from design values
# A level passed by a PMOS (a 0) or an NMOS (a 1) settles a leakage drop from its rail, about
# 25 mV at 0 C and 130 mV at 105 C.
proc start_values {corner} {
    global instances root
    set vdd [dict get $corner vdd]
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set paths [list $::env(SIGNOFF_NETLIST)]
    } else {
        set paths [glob -directory [file join $root cells] *.sp]
    }
    set cells [nodeset::read $paths]
    set devices {}
    foreach {name nodes cell} $instances {
        lappend devices {*}[nodeset::flatten $cells $name $nodes $cell]
    }
    # vbp counts as a low gate here, so every source conducts and the starved nodes reach
    # the supply; its own value comes from the bias below.
    set fixed [dict create vdd 1 vdddly 1 0 0 d 0 db 1 vbp 0]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set fixed code$bit 0
    }
    set analog {l1 lr1 xcell.common xcell_reference.common}
    set levels [nodeset::solve $devices $fixed $analog]
    set drop [expr {0.025 + 0.105 * [dict get $corner temp] / 105.0}]
    set values [nodeset::volts $devices $fixed $levels $vdd $drop]
    dict for {node level} $fixed {
        if {$node ni {vdd 0 vdddly}} {
            dict set values $node [expr {$level * $vdd}]
        }
    }

    # bias, cell source and floors
    dict for {node value} [dict create vbp [expr {$vdd - 0.39}] xbias.drive 0.32 xbias.ota_diode 0.29 \
        xbias.tail [expr {$vdd * 2 / 7 + 0.3}] xbias.tail_gate [expr {$vdd - 0.48}] \
        xbias.set [expr {$vdd * 2 / 7}] xbias.ref [expr {$vdd * 2 / 7}] \
        xbias.ref_common [expr {$vdd * 2 / 7 + 0.23}] xbias.start_gate $vdd xcell.common 0.41 \
        xcell_reference.common 0.41] {
        dict set values $node $value
    }
    foreach n {1 2 3 4 5} {
        dict set values xbias.floor${n}_common 0.41
    }

    # Set the lines from their floors alone, I0 into 70 Ohm beside the t0 termination.
    foreach line {1 2 3 4} {
        dict set values pad$line 0.012
    }
    dict set values l1 0.012
    dict set values lr1 0.0
    dict set values padc 0.0385
    return $values
}

proc start_cards {values} {
    set text ""
    foreach node [lsort [dict keys $values]] {
        append text [format ".nodeset v(%s)=%.6g\n" $node [dict get $values $node]]
    }
    # A middle node of a stack with both devices off floats at 0 C, where leakage is a few fA,
    # and leaves Newton a singular matrix, so every node gets 1 TOhm to ground.
    append text ".options rshunt=1e12\n"
    return $text
}

# Measures of one code, each echoed as NAME = VALUE
proc code_measures {corner code} {
    set unit $txdly::unit
    set vdd [dict get $corner vdd]
    set tag c$code
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "alter vcode$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
    }
    set first [txdly::edge_time 0]
    set last [txdly::edge_time [expr {[llength $txdly::bits] - 2}]]
    set stop [txdly::edge_time [expr {[llength $txdly::bits] - 1}]]
    append text "tran 0.5p ${stop}p 0 0.5p\n"
    append text "let din = v(y)-v(yb)\nlet line = i(vsense)\nlet reference = i(vsense_reference)\nlet starve_vsd = v(vdddly)-v(xdly.starve)\n"
    append text "let starveb_vsd = v(vdddly)-v(xdly.starveb)\n"
    set names {}

    # line current before the first edge and late in its run of four
    set settled [format %.2fp [expr {$first + 3.5 * $unit}]]
    set before [format %.2fp [expr {$first - 10}]]
    append text "meas tran ${tag}_ilow find line at=$before\nmeas tran ${tag}_ihigh find line at=$settled\n"
    append text "let ${tag}_imid = (${tag}_ilow+${tag}_ihigh)/2\n"
    foreach name {ilow ihigh} {
        append text "echo \"${tag}_$name = \$&${tag}_$name\"\n"
        lappend names ${tag}_$name
    }

    # delay from the input crossing to the line current's midpoint, every transition
    # Each output crossing is taken by its count, because at the slow corners the delay
    # reaches two unit intervals. The reference cell's delay shows what the cell alone adds.
    append text "meas tran ${tag}_rlow find reference at=$before\nmeas tran ${tag}_rhigh find reference at=$settled\n"
    append text "let ${tag}_rmid = (${tag}_rlow+${tag}_rhigh)/2\n"
    foreach {index count} [txdly::ordinals] {direction} [lmap {index direction} [txdly::transitions] {set direction}] {
        append text "meas tran ${tag}_in$index when din=0 $direction=$count\n"
        append text "meas tran ${tag}_out$index when line=\$&${tag}_imid $direction=$count\n"
        append text "meas tran ${tag}_ref$index when reference=\$&${tag}_rmid $direction=$count\n"
        append text "let ${tag}_delay$index = (${tag}_out$index-${tag}_in$index)*1e12\n"
        append text "let ${tag}_reference_delay$index = (${tag}_ref$index-${tag}_in$index)*1e12\n"
        foreach name [list delay$index reference_delay$index] {
            append text "echo \"${tag}_$name = \$&${tag}_$name\"\n"
            lappend names ${tag}_$name
        }
    }

    # 10-90 % edges at the cell's driver inputs on the first rise and the first fall
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    foreach {index direction} [lrange [txdly::transitions] 0 3] {
        set from [format %.2fp [expr {[txdly::edge_time $index] - 20}]]
        set rising [expr {$direction eq "rise" ? "delayed" : "delayedb"}]
        set falling [expr {$direction eq "rise" ? "delayedb" : "delayed"}]
        set base ${tag}_rise_$rising
        append text "meas tran ${base}_t10 when v($rising)=$low rise=1 td=$from\n"
        append text "meas tran ${base}_t90 when v($rising)=$high rise=1 td=\$&${base}_t10\n"
        append text "let ${tag}_gate_rise_$index = (${base}_t90-${base}_t10)*1e12\n"
        set base ${tag}_fall_$falling
        append text "meas tran ${base}_t90 when v($falling)=$high fall=1 td=$from\n"
        append text "meas tran ${base}_t10 when v($falling)=$low fall=1 td=\$&${base}_t90\n"
        append text "let ${tag}_gate_fall_$index = (${base}_t10-${base}_t90)*1e12\n"
        foreach name [list gate_rise_$index gate_fall_$index] {
            append text "echo \"${tag}_$name = \$&${tag}_$name\"\n"
            lappend names ${tag}_$name
        }
    }

    # 20-80 % pad edges into runs of two or more, for the cell under test and the reference
    # Each search starts 20 ps before the line current's midpoint of its own transition.
    foreach {pad kind crossing} {pad1 pad out padr1 reference_pad ref} {
        append text "meas tran ${tag}_${kind}_low find v($pad) at=$before\n"
        append text "meas tran ${tag}_${kind}_high find v($pad) at=$settled\n"
        append text "let ${tag}_${kind}_v20 = ${tag}_${kind}_low+0.2*(${tag}_${kind}_high-${tag}_${kind}_low)\n"
        append text "let ${tag}_${kind}_v80 = ${tag}_${kind}_low+0.8*(${tag}_${kind}_high-${tag}_${kind}_low)\n"
        foreach {index direction} [txdly::into_runs] {
            set base ${tag}_${kind}$index
            set start [expr {$direction eq "rise" ? "v20" : "v80"}]
            set end [expr {$direction eq "rise" ? "v80" : "v20"}]
            append text "let ${base}_from = ${tag}_$crossing$index-20e-12\n"
            append text "meas tran ${base}_first when v($pad)=\$&${tag}_${kind}_$start $direction=1 td=\$&${base}_from\n"
            append text "meas tran ${base}_second when v($pad)=\$&${tag}_${kind}_$end $direction=1 td=\$&${base}_first\n"
            append text "let ${tag}_${kind}_edge$index = (${base}_second-${base}_first)*1e12\n"
            append text "echo \"${tag}_${kind}_edge$index = \$&${tag}_${kind}_edge$index\"\n"
            lappend names ${tag}_${kind}_edge$index
        }
    }

    # starved source Vsd as each ramp crosses half the supply
    foreach {side index} {starve 0 starveb 4} {
        set ramp [expr {$side eq "starve" ? "xdly.ramp" : "xdly.rampb"}]
        set from [format %.2fp [expr {[txdly::edge_time $index] - 20}]]
        append text "meas tran ${tag}_${side}_cross when v($ramp)=[expr {$vdd / 2}] rise=1 td=$from\n"
        append text "meas tran ${tag}_${side}_vsd find ${side}_vsd at=\$&${tag}_${side}_cross\n"
        append text "echo \"${tag}_${side}_vsd = \$&${tag}_${side}_vsd\"\n"
        lappend names ${tag}_${side}_vsd
    }

    # charge drawn over every transition of the pattern
    append text "meas tran ${tag}_charge integ i(vdly) from=[format %.2fp [expr {$first - 20}]] to=[format %.2fp [expr {$last + 1.5 * $unit}]]\n"
    append text "let ${tag}_energy = -${tag}_charge*$vdd\necho \"${tag}_energy = \$&${tag}_energy\"\n"
    lappend names ${tag}_energy
    append text "destroy all\n"
    return [list $text $names]
}

# Run a list of codes at one corner and return the measures
proc sweep {corner name codes} {
    global folder
    set vdd [dict get $corner vdd]

    # Solve the bias, the cells and the lines alone first, with the cells' inputs tied, because
    # the design values of the bias are too far from its 0 C point for Newton. That deck holds
    # no latch, so it may step gmin and the sources. The whole circuit then takes Newton alone.
    set bias_deck "[spice::header $corner][spice::cells]Vdd vdd 0 {vdd}\n"
    append bias_deck "Xcell 0 vdd l1 0 vbp vdd 0 tx_cell\nXcell_reference 0 vdd lr1 0 vbp vdd 0 tx_cell\n"
    append bias_deck "Xbias vbp pad1 pad2 pad3 pad4 padc vdd 0 tx_bias\n[loads]"
    set values [start_values $corner]
    set bias_values {}
    dict for {node value} $values {
        if {[regexp {^(xbias\.|xcell|vbp$|l1$|lr1$|pad)} $node]} {
            dict set bias_values $node $value
        }
    }
    set bias [spice::operating_point $folder ${name}_bias "tx_bias and cells at [dict get $corner name]" \
        "$bias_deck[start_cards $bias_values]" -stepping 1]
    puts "txdly: $name bias by [dict get $bias method]"
    dict for {node value} [spice::read_solution [dict get $bias path]] {
        if {[string match xbias.* $node] || [string match *.common $node] || $node in {vbp l1 lr1 pad1 pad2 pad3 pad4 padc}} {
            dict set values $node $value
        }
    }
    set text [circuit $corner]
    append text [start_cards $values]
    append text ".control\noptran 1 0 0 0 1n 0\n"

    # operating point at code 0: static current, bias and cell source headroom
    append text "op\n"
    append text "let static_mw = -i(vdly)*$vdd*1e3\nlet vbp_vsg = $vdd-v(vbp)\n"
    append text "let cell_source_vsd = $vdd-v(xcell.common)\n"
    foreach value {static_mw vbp_vsg cell_source_vsd} {
        append text "echo \"$value = \$&$value\"\n"
    }
    set names {static_mw vbp_vsg cell_source_vsd}
    append text "save v(y) v(yb) i(vsense) i(vsense_reference) v(delayed) v(delayedb) v(pad1) v(padr1) i(vdly) v(vdddly)"
    append text " v(xdly.ramp) v(xdly.rampb) v(xdly.starve) v(xdly.starveb)\n"
    foreach code $codes {
        lassign [code_measures $corner $code] measures code_names
        append text $measures
        lappend names {*}$code_names
    }
    append text "echo bench done\n.endc\n"
    puts "txdly: $name at [dict get $corner name], codes [lindex $codes 0] to [lindex $codes end]"
    set log [spice::run $folder $name "tx_dly codes at [dict get $corner name]" $text -held refuse]
    if {[regexp -nocase {gmin stepping|source stepping|transient op} $log]} {
        error "txdly: the operating point of $name did not come from Newton alone"
    }
    return [spice::values $log $names]
}

# Mean delay in ps of each code, as a dict
proc delays {values codes} {
    set result {}
    foreach code $codes {
        set each {}
        foreach {index direction} [txdly::transitions] {
            lappend each [dict get $values c${code}_delay$index]
        }
        dict set result $code [lindex [txdly::stats $each] 0]
    }
    return $result
}

set all_codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend all_codes $code
}
set reference_codes {0 8 9 10 11 12 13 14 15 16 17 18}

if {[llength $lane_codes]} {
    # The lane runs this bench in its own folder under sign-off, so the decks take another name
    # than the lane's own deck.
    if {[catch {delays [sweep $corner launch $lane_codes] $lane_codes} delay]} {
        puts stderr "txdly: $delay"
        exit 1
    }
    dict for {code value} $delay {
        spice::figure delay_ps_c$code $value "schematic, input crossing to line current midpoint, mean of 3 rises and 3 falls"
    }
    exit 0
}

if {[catch {
    set values [sweep $corner sweep $all_codes]

    # The drift is taken against the named tt corner at this corner's wire load.
    set reference [dict merge [spice::corner tt] [dict create wirex [dict get $corner wirex] own 1]]
    set typical 1
    foreach key {process vdd temp rscale cscale} {
        if {[dict get $reference $key] != [dict get $corner $key]} {
            set typical 0
        }
    }
    if {$typical} {
        set reference_values $values
        set reference_codes $all_codes
    } else {
        set reference_values [sweep $reference reference $reference_codes]
    }
} message]} {
    puts stderr "txdly: $message"
    exit 1
}

# Delay of every code, step and range
set delay [dict values [delays $values $all_codes]]
for {set code 0} {$code < 32} {incr code} {
    spice::figure delay_ps_c$code [lindex $delay $code] "schematic, input crossing to line current midpoint, mean of 3 rises and 3 falls"
}
set summary [txdly::summary $delay]
spice::figure step_ps [dict get $summary step] "schematic, largest, into code [dict get $summary step_code]"
spice::figure range_ps [dict get $summary range] "schematic, code 31 less code 0"
if {[dict get $summary step] > $limit_step} {
    budget "step [format %.2f [dict get $summary step]] ps into code [dict get $summary step_code] is above $limit_step ps"
}
if {[llength [dict get $summary falls]]} {
    budget "the delay does not rise into codes [dict get $summary falls]"
}
if {[dict get $summary range] < $limit_range} {
    budget "range [format %.2f [dict get $summary range]] ps is below $limit_range ps"
}

# Rise against fall and the spread over the pattern
set worst_skew 0.0
set worst_spread 0.0
for {set code 0} {$code < 32} {incr code} {
    set rises {}
    set falls {}
    foreach {index direction} [txdly::transitions] {
        lappend [expr {$direction eq "rise" ? "rises" : "falls"}] [dict get $values c${code}_delay$index]
    }
    lassign [txdly::stats $rises] rise rise_low rise_high
    lassign [txdly::stats $falls] fall fall_low fall_high
    if {abs($rise - $fall) > abs($worst_skew)} {
        set worst_skew [expr {$rise - $fall}]
    }
    set worst_spread [expr {max($worst_spread, $rise_high - $rise_low, $fall_high - $fall_low)}]
}
spice::figure rise_fall_ps $worst_skew "schematic, mean rise delay less mean fall delay, largest over the codes"
spice::figure pattern_spread_ps $worst_spread "schematic, largest spread of one direction's delays over the pattern"

# Drift of the code nearest 12 ps at tt
set reference_delay [delays $reference_values $reference_codes]
set code12 [txdly::nearest_code $reference_delay $drift_target]
if {$code12 == [lindex $reference_codes 1] || $code12 == [lindex $reference_codes end]} {
    spice::fail "code $code12 lies at the edge of the tt codes run ([lrange $reference_codes 1 end]), so a nearer one may lie outside"
}
set above_tt [expr {[dict get $reference_delay $code12] - [dict get $reference_delay 0]}]
set above [expr {[lindex $delay $code12] - [lindex $delay 0]}]
set drift [expr {$above - $above_tt}]
spice::figure code_12ps $code12 "the code nearest $drift_target ps above code 0 at tt"
spice::figure delay12_tt_ps $above_tt "schematic, that code less code 0 at tt"
spice::figure delay12_ps $above "schematic, that code less code 0 at this corner"
spice::figure drift_ps $drift "schematic, against tt"
spice::figure delay0_ps [lindex $delay 0] "schematic, code 0"
if {abs($drift) > $limit_drift} {
    budget "code $code12 moves [format %.2f $drift] ps against tt, beyond $limit_drift ps"
}

# Edges at the cell's driver inputs and at the pad
set rise_edges {}
set fall_edges {}
set pad_edges {}
set reference_edges {}
for {set code 0} {$code < 32} {incr code} {
    foreach {index direction} [lrange [txdly::transitions] 0 3] {
        lappend rise_edges [dict get $values c${code}_gate_rise_$index]
        lappend fall_edges [dict get $values c${code}_gate_fall_$index]
    }
    foreach {index direction} [txdly::into_runs] {
        lappend pad_edges [dict get $values c${code}_pad_edge$index]
        lappend reference_edges [dict get $values c${code}_reference_pad_edge$index]
    }
}
lassign [txdly::stats $rise_edges] mean low high
spice::figure gate_rise_edge_ps $high "schematic, 10-90 %, slowest rise at the cell's driver inputs (mean [format %.2f $mean])"
lassign [txdly::stats $fall_edges] mean low high
spice::figure gate_fall_edge_ps $high "schematic, 90-10 %, slowest fall at the cell's driver inputs (mean [format %.2f $mean])"
lassign [txdly::stats $pad_edges] mean low high
spice::figure pad_edge_ps $high "schematic, 20-80 %, slowest pad edge into a run (mean [format %.2f $mean])"
if {$high > $limit_pad_edge} {
    budget "pad edge [format %.2f $high] ps is above $limit_pad_edge ps"
}
lassign [txdly::stats $reference_edges] mean low high
spice::figure reference_pad_edge_ps $high "schematic, 20-80 %, the same for a cell driven by its select alone (mean [format %.2f $mean])"

# Power from the static current and the energy of each transition
set transitions [expr {[llength [txdly::transitions]] / 2}]
set window [expr {([txdly::edge_time [expr {[llength $txdly::bits] - 2}]] + 1.5 * $txdly::unit - [txdly::edge_time 0] + 20) * 1e-12}]
set static [dict get $values static_mw]
set energy 0.0
for {set code 0} {$code < 32} {incr code} {
    set each [expr {([dict get $values c${code}_energy] - $static * 1e-3 * $window) / $transitions}]
    set energy [expr {max($energy, $each)}]
}
set power [expr {$static + $energy * $data_rate * 1e3}]
spice::figure energy_fj [expr {$energy * 1e15}] "schematic, per transition, largest over the codes"
spice::figure static_mw $static "schematic, code 0 at rest"
spice::figure power_mw $power "schematic, alternating bits at 8 Gb/s"
spice::figure power_clock_mw [expr {$static + $energy * $clock_rate * 1e3}] "schematic, the clock line's 8 GHz tone"
if {$typical && $power > $limit_power} {
    budget "power [format %.3f $power] mW is above $limit_power mW"
}

# Headroom of the starved sources and the cell source
set lowest 1.0
for {set code 0} {$code < 32} {incr code} {
    set lowest [expr {min($lowest, [dict get $values c${code}_starve_vsd], [dict get $values c${code}_starveb_vsd])}]
}
spice::figure starve_vsd_v $lowest "schematic, lowest starved source Vsd as its ramp crosses half the supply"
spice::figure starve_vsg_v [dict get $values vbp_vsg] "schematic, starved source Vsg at the operating point"
spice::figure cell_source_vsd_v [dict get $values cell_source_vsd] "schematic, cell source at the operating point"
spice::figure cpu_s [spice::cpu_seconds] "ngspice CPU seconds of this bench"
# Report budget misses as notes, so that every figure still reaches sign-off
foreach miss $missed {
    puts "note: budget missed: $miss"
}
puts "txdly: done at [dict get $corner name], [llength $missed] budgets missed"
spice::finish txdly $corner
