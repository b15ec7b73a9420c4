# Transmitter bench
source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib nodeset.tcl]

# Bench words: the short form and the operating-point method, then the corner and its overrides
set method newton
set short 0
set words {}
foreach word $argv {
    if {$word eq "short"} {
        set short 1
    } elseif {[string match op=* $word]} {
        set method [string range $word 3 end]
    } else {
        lappend words $word
    }
}
if {$method ni {newton held}} {
    puts stderr "tx: op=$method is neither newton nor held"
    exit 2
}
set corner [spice::arguments $words]
set folder [spice::folder tx $corner]
set vdd [dict get $corner vdd]
set rscale [dict get $corner rscale]
set root [file normalize [file join [file dirname [info script]] ..]]
set python [file join $root build venv bin python]
puts "tx: corner [dict get $corner name] ($corner), runs in $folder"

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
set source_edge 10.0
set data_lead 47.5
set quadrature [expr {$period / 4}]
set first_edge 200.0
set train_periods 20
set train_skip 4
set skip_units 64
set window_units 128
set edge_units 40

# The held transient of the op=held start, before any stimulus moves
set hold 8000.0
if {$method eq "held"} {
    set first_edge [expr {$first_edge + $hold}]
}

# Pass limits
set limit_pad_edge 10.0
set limit_mux_edge 12.0
set limit_delay_spread 1.0
set limit_current_error 0.05
set limit_mean_error 0.05
# The I.R set point is a fixed fraction of vdd, so away from 0.70 V it moves with the supply.
if {$vdd != 0.70} {
    set limit_current_error 0.12
    set limit_mean_error 0.12
}
set limit_mean_match 0.001
set limit_held_match 0.2e-3
set limit_logic_power 2.5e-3
# Edges and power are budgeted at tt; the other corners print them against nothing.
set typical [expr {[dict get $corner process] eq "tt" && $vdd == 0.70 && [dict get $corner temp] == 25}]
set limit_settle_units 60
set limit_window_change 0.01
set limit_startup 10000.0

# Level at which a PMOS passing a 0 (or an NMOS passing a 1) settles against the leakage of
# the device beside it, about 25 mV from the rail at 0 C and 130 mV at 105 C
set threshold_drop [expr {0.025 + 0.105 * [dict get $corner temp] / 105.0}]

# Modal impedances of the RX network, t0 to t3
set modal_impedance {151.8 49.7 29.7 49.7}
set source_termination 70.0

# Source fingers of every cell, from the bundle's instance lines
# Every cell of a bit must have the same count, and each finger carries IU = 25 uA at tt.
set iu_finger 25e-6
proc cell_fingers {} {
    global root
    set handle [open [file join $root cells levels tx_bundle.sp]]
    set text [read $handle]
    close $handle
    set fingers {}
    foreach j {1 2 3 4 c} {
        foreach k {0 1 2 3} {
            set name [expr {$j eq "c" ? "xcell_clock$k" : "xcell$j$k"}]
            if {![regexp -nocase -line "^$name \[^\$\n\]*\\yfingers=(\\d+)" $text -> count]} {
                error "tx: tx_bundle gives $name no fingers"
            }
            dict set fingers $name $count
        }
    }
    return $fingers
}
set fingers [cell_fingers]
foreach k {0 1 2 3} {
    set bit_fingers($k) [dict get $fingers xcell1$k]
    foreach j {2 3 4} {
        if {[dict get $fingers xcell$j$k] != $bit_fingers($k)} {
            error "tx: bit $k has [dict get $fingers xcell$j$k] fingers on line $j and $bit_fingers($k) on line 1"
        }
    }
}
set bit_fingers(c) [dict get $fingers xcell_clock0]
if {$bit_fingers(0) + $bit_fingers(2) != $bit_fingers(1) + $bit_fingers(3)} {
    error "tx: bits 0 and 2 have [expr {$bit_fingers(0) + $bit_fingers(2)}] fingers against [expr {$bit_fingers(1) + $bit_fingers(3)}] on bits 1 and 3, so a held line misses the traffic mean"
}
set iu_total [expr {$iu_finger * ($bit_fingers(0) + $bit_fingers(1) + $bit_fingers(2) + $bit_fingers(3))}]

# Line mean and cell power that the design currents give at tt
# The data lines carry I0 + the sum of IU_k into 70 Ohm in parallel with the t0 termination. The
# cell power counts 16 data cells of 2 IU_k, four floors, four clock cells, the clock floor and
# 0.4 mA for the bias.
set nominal_i0 0.25e-3
set nominal_floor5 1.25e-3
set t0_load [expr {$source_termination * [lindex $modal_impedance 0] / ($source_termination + [lindex $modal_impedance 0])}]
set nominal_mean [expr {($nominal_i0 + $iu_total) * $t0_load}]
set limit_cell_power [expr {0.70 * (8 * $iu_total + 4 * $nominal_i0 + 8 * $iu_finger * $bit_fingers(c) + $nominal_floor5 + 0.4e-3)}]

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

# PWL source behind 100 Ohm, with 10 ps edges centred on each change
proc pwl {name node levels times} {
    global vdd source_edge
    set half [expr {$source_edge / 2}]
    set value [expr {[lindex $levels 0] * $vdd}]
    set points "0 $value"
    foreach level [lrange $levels 1 end] time [lrange $times 1 end] {
        set next [expr {$level * $vdd}]
        if {$next != $value} {
            append points [format " %.2fp %g %.2fp %g" [expr {$time - $half}] $value [expr {$time + $half}] $next]
            set value $next
        }
    }
    return "V$name ${node}_source 0 PWL($points)\nR$name ${node}_source $node 100\n"
}

# Serial stream into d0 and d1 sources, each bit settled before its latch closes
proc pair_sources {prefix stream shift} {
    global period first_edge data_lead
    set even {}
    set odd {}
    set even_times {}
    set odd_times {}
    for {set m 0} {$m < [llength $stream] / 2} {incr m} {
        set rise [expr {$first_edge + $shift + $m * $period}]
        lappend even [lindex $stream [expr {2 * $m}]]
        lappend odd [lindex $stream [expr {2 * $m + 1}]]
        lappend even_times [expr {$rise - $data_lead}]
        lappend odd_times [expr {$rise + $period / 2 - $data_lead}]
    }
    return "[pwl ${prefix}0 ${prefix}0 $even $even_times][pwl ${prefix}1 ${prefix}1 $odd $odd_times]"
}

# Clock pair behind 100 Ohm, low (its complement high) until its first edge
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

# Static input behind 100 Ohm
proc static_source {node level} {
    return "R$node [expr {$level ? "vdd" : "0"}] $node 100\n"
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

# Bundle nodes with every select given as s1 s0 per cell
# modes holds one row per line of two-character codes; a code character may also name a node.
set inputs {b0d0 b0d1 b1d0 b1d1 b2d0 b2d1 b3d0 b3d1 td0 td1 cki ckib ckq ckqb}
proc bundle_nodes {modes} {
    set nodes $::inputs
    foreach j {1 2 3 4} {
        foreach k {0 1 2 3} {
            foreach select [lindex $modes [expr {$j - 1}] $k] {
                lappend nodes $select
            }
        }
    }
    # every launch delay at code 0
    lappend nodes {*}[lrepeat 25 0]
    lappend nodes l1 l2 l3 l4 lc vdd 0
    return $nodes
}
proc select_nodes {row} {
    set result {}
    foreach code $row {
        set pair {}
        foreach bit [split $code ""] {
            lappend pair [expr {$bit ? "vdd" : "0"}]
        }
        lappend result $pair
    }
    return $result
}

proc deck_head {} {
    global corner root
    set text [spice::header $corner]
    append text [spice::cells]
    append text ".include \"[file join $root cells levels tx_bundle.sp]\"\n"
    append text "Vdd vdd 0 {vdd}\n"
    return $text
}

# Transistors of the bundle, from the same netlist that the decks include
proc bundle_devices {nodes} {
    global root
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        set paths [list $::env(SIGNOFF_NETLIST)]
    } else {
        set paths [glob -directory [file join $root cells] *.sp]
    }
    lappend paths [file join $root cells levels tx_bundle.sp]
    nodeset::flatten [nodeset::read $paths] xtx $nodes tx_bundle
}

# Start values of every bundle node: logic levels, then the bias, cells and lines
# The bias and common nodes take the bias run's values, and each line its current through the
# modal loads.
proc start_values {nodes fixed} {
    global bias_nodes vdd rscale modal_impedance source_termination hadamard threshold_drop
    set devices [bundle_devices $nodes]
    set analog {xtx.xbias.* xtx.vbp *.common l? lc pad*}

    # give each latch the side that the other clock phase would have loaded into it
    set previous $fixed
    foreach {clock complement} {cki ckib ckq ckqb} {
        if {[dict exists $fixed $clock]} {
            dict set previous $clock [expr {1 - [dict get $fixed $clock]}]
            dict set previous $complement [dict get $fixed $clock]
        }
    }
    # The launch delays' starved sources conduct at any working vbp, so the logic pass takes vbp
    # low and the bias run gives its value below.
    dict set previous xtx.vbp 0
    set loaded [nodeset::solve $devices $previous $analog]
    set levels [nodeset::solve $devices [dict merge $fixed {xtx.vbp 0}] $analog $loaded]
    set values [nodeset::volts $devices [dict merge $fixed {xtx.vbp 0}] $levels $vdd $threshold_drop]
    dict for {node level} $fixed {
        if {$node ni {vdd 0}} {
            dict set values $node [expr {$level * $vdd}]
        }
    }
    foreach node {vbp drive ota_diode tail tail_gate set ref ref_common start_gate} {
        set name [expr {$node eq "vbp" ? "xtx.vbp" : "xtx.xbias.$node"}]
        dict set values $name [dict get $bias_nodes $node]
    }

    # line currents from the cells that face their lines
    set i0 [dict get $bias_nodes i0]
    foreach j {1 2 3 4 c} {
        set current($j) [expr {$j eq "c" ? [dict get $bias_nodes floor5] : $i0}]
        foreach k {0 1 2 3} {
            set cell [expr {$j eq "c" ? "xtx.xcell_clock$k" : "xtx.xcell$j$k"}]
            set iu [dict get $bias_nodes [expr {$j eq "c" ? "iu" : "iu$k"}]]
            set facing($cell) [expr {[dict get $levels $cell.gate_line] == 0}]
            if {$facing($cell)} {
                set current($j) [expr {$current($j) + 2 * $iu}]
            }
        }
    }

    # line voltages through each mode's load
    foreach j {1 2 3 4} {
        set volts($j) 0.0
    }
    foreach k {0 1 2 3} impedance $modal_impedance {
        set load [expr {$source_termination * $impedance / ($source_termination + $impedance) * $rscale}]
        set modal 0.0
        foreach i {1 2 3 4} {
            set modal [expr {$modal + [lindex $hadamard [expr {$i - 1}] $k] * $current($i)}]
        }
        foreach j {1 2 3 4} {
            set volts($j) [expr {$volts($j) + [lindex $hadamard [expr {$j - 1}] $k] * $load * $modal / 4}]
        }
    }
    set volts(c) [expr {$current(c) * $source_termination / 2 * $rscale}]

    # Every switch and floor cascode has its gate at ground, so each common node sits one Vsg
    # above it whichever side conducts, as in the bias run.
    foreach j {1 2 3 4 c} {
        dict set values l$j $volts($j)
        dict set values pad$j $volts($j)
    }
    foreach cell [array names facing] {
        dict set values $cell.common [dict get $bias_nodes common]
    }
    foreach n {1 2 3 4 5} {
        dict set values xtx.xbias.floor${n}_common [dict get $bias_nodes floor_common]
    }
    return $values
}

# Start cards: nodesets for Newton, or initial conditions for the held transient
proc start_cards {values} {
    global method
    set card [expr {$method eq "newton" ? ".nodeset" : ".ic"}]
    set text ""
    foreach node [lsort [dict keys $values]] {
        append text [format "%s v(%s)=%.6g\n" $card $node [dict get $values $node]]
    }
    if {$method eq "newton"} {
        # Newton alone: no gmin or source stepping, and no transient operating point
        append text ".options gminsteps=0 srcsteps=0\n"
    }

    # A middle node of a stack with both devices off floats at 0 C, where leakage is a few fA,
    # and leaves Newton a singular matrix, so every node gets 1 TOhm to ground.
    append text ".options rshunt=1e12\n"
    return $text
}
set newton_only "optran 1 0 0 0 1n 0\n"

# Run a deck whose operating point must come from Newton, or from the held transient with op=held
proc run_deck {name title text} {
    global folder method
    set failed [catch {spice::run $folder $name $title $text} log]
    if {$method eq "newton" && !$failed && [regexp -nocase {gmin stepping|source stepping|transient op} $log]} {
        set failed 1
        set log "the operating point did not come from Newton alone"
    }
    if {$failed} {
        error "$name: $log"
    }
    if {[regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        puts [format "tx: %s took %.1f CPU seconds" $name $seconds]
    }
    return $log
}
set cpu_time "rusage time\n"

# Edge and delay measures on every transition of a stream between two unit indices
# Each measure is echoed as NAME = VALUE so a failed one leaves a name missing.
proc transition_measures {tag stream clock shift current voltage first last {lag {}}} {
    global first_edge unit vdd
    # sample each level lag (a unit unless given) after the middle of the longest run of it, which
    # stays inside the run at the pad for any delay within half the run of lag
    if {$lag eq ""} {
        set lag $unit
    }
    set longest(0) {0 0}
    set longest(1) {0 0}
    set start $first
    for {set n $first} {$n <= $last} {incr n} {
        if {$n == $last || [lindex $stream $n] != [lindex $stream $start]} {
            set bit [lindex $stream $start]
            if {$n - $start > [lindex $longest($bit) 1]} {
                set longest($bit) [list $start [expr {$n - $start}]]
            }
            set start $n
        }
    }
    if {[lindex $longest(1) 1] < 3 || [lindex $longest(0) 1] < 3} {
        error "$tag: the pattern has no run of three equal bits for each level"
    }
    set text ""
    foreach level {max min} bit {1 0} {
        lassign $longest($bit) run length
        set at [format %.2fp [expr {$first_edge + $shift + ($run + $length / 2.0) * $unit + $lag}]]
        append text "meas tran ${tag}_i$level find $current at=$at\n"
        append text "meas tran ${tag}_v$level find $voltage at=$at\n"
    }
    append text "let ${tag}_imid = (${tag}_imax + ${tag}_imin) / 2\n"
    append text "let ${tag}_v20 = ${tag}_vmin + 0.2 * (${tag}_vmax - ${tag}_vmin)\n"
    append text "let ${tag}_v80 = ${tag}_vmin + 0.8 * (${tag}_vmax - ${tag}_vmin)\n"
    append text "let ${tag}_v50 = (${tag}_vmax + ${tag}_vmin) / 2\n"
    foreach name {imax imin vmax vmin} {
        append text "echo \"${tag}_$name = \$&${tag}_$name\"\n"
    }
    set names {}
    for {set n $first} {$n < $last} {incr n} {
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
        append text "echo \"${tag}_delay_$n = \$&${tag}_delay_$n\"\n"
        lappend names ${tag}_delay_$n

        # A lone bit need not reach 80 % of the settled swing, so edges are taken into runs only.
        # Both levels are searched around the edge's own 50 % crossing, because the other bits'
        # common-mode dips cross the 80 % level of bit 0 before its edge.
        if {[lindex $stream [expr {$n + 1}]] == $after} {
            set base ${tag}_e$n
            append text "meas tran ${base}_mid when $voltage=\$&${tag}_v50 $direction=1 td=$targ\n"
            append text "let ${base}_from = ${base}_mid - 30e-12\n"
            append text "meas tran ${base}_first when $voltage=\$&$low $direction=1 td=\$&${base}_from\n"
            append text "meas tran ${base}_second when $voltage=\$&$high $direction=1 td=\$&${base}_mid\n"
            append text "let ${tag}_edge_$n = ${base}_second - ${base}_first\n"
            append text "echo \"${tag}_edge_$n = \$&${tag}_edge_$n\"\n"
            lappend names ${tag}_edge_$n ${base}_mid ${base}_first ${base}_second
        }
    }
    foreach name {imax imin vmax vmin} {
        lappend names ${tag}_$name
    }
    return [list $text $names]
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

# Mean, minimum and maximum of a list
proc stats {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    list [expr {$sum / [llength $values]}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

# Rising 20-80 % edge of a node, both levels taken on the same edge
# The 80 % search starts at the 20 % crossing, so a rise already under way at the start time
# is skipped instead of pairing the end of one edge with the start of the next.
proc rising_edge {tag node low high from} {
    set text "meas tran ${tag}_t20 when $node=$low rise=1 td=${from}p\n"
    append text "meas tran ${tag}_t80 when $node=$high rise=1 td=\$&${tag}_t20\n"
    append text "let ${tag}_edge = ${tag}_t80 - ${tag}_t20\necho \"${tag}_edge = \$&${tag}_edge\"\n"
    return $text
}

# Collect a tagged series of measures from a result dictionary
proc series {values pattern} {
    set found {}
    dict for {name value} $values {
        if {[string match $pattern $name]} {
            lappend found $value
        }
    }
    return $found
}

set failures {}
proc check {name value low high} {
    if {$value < $low || $value > $high} {
        lappend ::failures "$name = $value outside \[$low, $high\]"
    }
}

# Operating point by Newton, or by the held transient from the start values
proc analysis {} {
    global method hold
    expr {$method eq "newton" ? "op\n" : "tran 5p ${hold}p uic\n"}
}

# Value at the operating point, echoed as NAME = VALUE
proc probe {name expression} {
    global method hold
    if {$method eq "newton"} {
        return "let $name = $expression\necho \"$name = \$&$name\"\n"
    }
    return "let ${name}_wave = $expression\nmeas tran $name find ${name}_wave at=${hold}p\necho \"$name = \$&$name\"\n"
}

# Bias nodes that give the start values, in the cell and bias names
set bias_probes {
    vbp vbp drive xbias.drive ota_diode xbias.ota_diode tail xbias.tail tail_gate xbias.tail_gate
    set xbias.set ref xbias.ref ref_common xbias.ref_common floor_common xbias.floor1_common
    common xcell.common start_gate xbias.start_gate
}
set currents {iu0 iu1 iu2 iu3 iu i0 floor5}
set nominal [dict create i0 $nominal_i0 floor5 $nominal_floor5 iu [expr {$iu_finger * $bit_fingers(c)}]]
foreach k {0 1 2 3} {
    dict set nominal iu$k [expr {$iu_finger * $bit_fingers($k)}]
}

# Run the bias deck over the resistor spread
# Newton starts from design values scaled to the supply; each rscale starts again from them.
puts "tx: bias over rscale 0.8, 1.0 and 1.2"
set text [spice::header $corner]
append text [spice::cells]
append text "Vdd vdd 0 {vdd}\nXbias vbp floor1 floor2 floor3 floor4 floor5 vdd 0 tx_bias\n"
append text "Xcell vdd 0 line dump vbp vdd 0 tx_cell fingers=$bit_fingers(c)\nVline line 0 $nominal_mean\nVdump dump 0 0\n"
foreach k {0 1 2 3} {
    append text "Xcell$k vdd 0 line$k dump vbp vdd 0 tx_cell fingers=$bit_fingers($k)\nVline$k line$k 0 $nominal_mean\n"
}
foreach n {1 2 3 4 5} {
    append text "Vfloor$n floor$n 0 $nominal_mean\n"
}
set guesses [dict create vbp [expr {$vdd - 0.39}] xbias.drive 0.32 xbias.ota_diode 0.29 \
    xbias.tail [expr {$vdd * 2 / 7 + 0.3}] xbias.tail_gate [expr {$vdd - 0.48}] xbias.set [expr {$vdd * 2 / 7}] \
    xbias.ref [expr {$vdd * 2 / 7}] xbias.ref_common [expr {$vdd * 2 / 7 + 0.23}] xcell.common 0.41 \
    xbias.start_gate $vdd \
    xcell.gate_line 0 xcell.gate_line_mid $vdd xcell.gate_dump $vdd xcell.gate_dump_mid $vdd]
foreach n {1 2 3 4 5} {
    dict set guesses xbias.floor${n}_common 0.41
}
foreach k {0 1 2 3} {
    foreach node {common gate_line gate_line_mid gate_dump gate_dump_mid} {
        dict set guesses xcell$k.$node [dict get $guesses xcell.$node]
    }
}
append text [start_cards $guesses]
append text ".control\n$newton_only"
foreach scale [list 0.8 1.0 1.2 $rscale] tag {r08 r10 r12 own} {
    append text "alterparam rscale=$scale\nreset\n[analysis]"
    append text [probe ${tag}_iu i(vline)/2]
    foreach k {0 1 2 3} {
        append text [probe ${tag}_iu$k i(vline$k)/2]
    }
    append text [probe ${tag}_i0 i(vfloor1)]
    append text [probe ${tag}_floor5 i(vfloor5)]
    append text [probe ${tag}_overhead "-i(vdd) - i(vline) - i(vline0) - i(vline1) - i(vline2) - i(vline3) - i(vfloor1) - i(vfloor2) - i(vfloor3) - i(vfloor4) - i(vfloor5)"]
}
foreach {name node} $bias_probes {
    append text [probe own_$name v($node)]
}
append text "echo bench done\n.endc\n"
set log [run_deck bias "tx_bias over rscale" $text]
set names {}
foreach tag {r08 r10 r12 own} {
    foreach name $currents {
        lappend names ${tag}_$name
    }
    lappend names ${tag}_overhead
}
foreach {name node} $bias_probes {
    lappend names own_$name
}
set bias [spice::values $log $names]
foreach tag {r08 r10 r12} scale {0.8 1.0 1.2} {
    foreach name $currents {
        set value [dict get $bias ${tag}_$name]
        spice::figure ${name}_ma_$tag [expr {$value * 1e3}] "schematic, tx_bias run, rscale $scale"
        set product($name,$tag) [expr {$value * $scale}]
    }
}
foreach name $currents {
    foreach tag {r08 r12} {
        set change [expr {$product($name,$tag) / $product($name,r10) - 1}]
        spice::figure ${name}_ir_change_$tag $change "I x rscale against rscale 1"
        check ${name}_ir_change_$tag $change -0.03 0.03
    }
}

# Check the corner's own currents as I x rscale, which the reference holds constant
# iu is the clock cells' IU and iu0 to iu3 each bit's.
foreach name $currents {
    set value [expr {[dict get $bias own_$name] * 1e3 * $rscale}]
    set target [expr {[dict get $nominal $name] * 1e3}]
    spice::figure ${name}_ir_ma $value "schematic, I x rscale at this corner"
    check ${name}_ir_ma $value [expr {$target * (1 - $limit_current_error)}] [expr {$target * (1 + $limit_current_error)}]
}
set bias_nodes [dict create line $nominal_mean]
foreach name $currents {
    dict set bias_nodes $name [dict get $bias own_$name]
}
foreach {name node} $bias_probes {
    dict set bias_nodes $name [dict get $bias own_$name]
}

# Run the bias loop opened at the sink gate for its loop gain
# A copy of tx_bias takes its sink gate through 1 MH, which closes the loop for the
# operating point only, and 1 F couples the test signal in. A second sink gate, drained to
# ground, keeps the load on the amplifier's output.
puts "tx: bias loop gain"
set paths [expr {[info exists ::env(SIGNOFF_NETLIST)] ? [list $::env(SIGNOFF_NETLIST)] : [list [file join $root cells tx_bias.sp]]}]
set cell ""
foreach path $paths {
    set netlist [nodeset::expand $path]
    if {[regexp -nocase {(\.subckt tx_bias .*?\.ends tx_bias)} $netlist -> cell]} {
        break
    }
}
if {$cell eq "" || ![regexp -line -nocase {^(Nsink vbp )drive( vss vss .*)$} $cell -> sink_head sink_tail]} {
    error "tx: no tx_bias with a sink gated by drive in $paths"
}
set sink_tail [lindex [split $sink_tail \$] 0]
set open_cell [string map [list ".subckt tx_bias " ".subckt tx_bias_open " ".ends tx_bias" ".ends tx_bias_open"] $cell]
regsub -line -nocase {^Nsink vbp drive (vss vss .*)$} $open_cell "Nsink vbp drive_open \\1\nNsink_load vss drive$sink_tail\nLopen drive drive_open 1e6\nCopen drive_open loop_in 1\nVopen loop_in vss 0 ac 1" open_cell
set text [spice::header $corner]
append text [spice::cells]
append text "$open_cell\n"
append text "Vdd vdd 0 {vdd}\nXbias vbp floor1 floor2 floor3 floor4 floor5 vdd 0 tx_bias_open\n"
dict for {name count} $fingers {
    append text "X$name vdd 0 line dump vbp vdd 0 tx_cell fingers=$count\n"
}
append text "Vline line 0 $nominal_mean\nVdump dump 0 0\n"
foreach n {1 2 3 4 5} {
    append text "Vfloor$n floor$n 0 $nominal_mean\n"
}
set start [dict create vbp [dict get $bias_nodes vbp] xbias.drive_open [dict get $bias_nodes drive]]
foreach {name node} $bias_probes {
    if {[string match xbias.* $node]} {
        dict set start $node [dict get $bias_nodes $name]
    }
}
foreach n {1 2 3 4 5} {
    dict set start xbias.floor${n}_common [dict get $bias_nodes floor_common]
}
foreach name [dict keys $fingers] {
    dict set start x$name.common [dict get $bias_nodes common]
    foreach {node value} [list gate_line 0 gate_line_mid $vdd gate_dump $vdd gate_dump_mid $vdd] {
        dict set start x$name.$node $value
    }
}
append text [start_cards $start]
append text ".control\n$newton_only"
append text "ac dec 40 1e5 1e11\n"
append text "let loop = -v(xbias.drive) / v(xbias.drive_open)\nlet loop_db = db(loop)\nlet loop_phase = 180 / pi * cph(loop)\n"
append text "meas ac loop_crossover when loop_db=0\nmeas ac loop_phase_at find loop_phase at=\$&loop_crossover\nmeas ac loop_low_db find loop_db at=1e5\n"
append text "let loop_margin = 180 + loop_phase_at\necho \"loop_margin = \$&loop_margin\"\n"
append text "echo bench done\n.endc\n"
set log [run_deck loop "tx_bias loop gain" $text]
set loop [spice::values $log {loop_crossover loop_phase_at loop_low_db loop_margin}]
spice::figure loop_crossover_mhz [expr {[dict get $loop loop_crossover] / 1e6}] "schematic, tx_bias loop opened at the sink gate, the bundle's 20 cells"
spice::figure loop_phase_margin_deg [dict get $loop loop_margin] "schematic, the same loop"
spice::figure loop_gain_db [dict get $loop loop_low_db] "schematic, the same loop at 100 kHz"
check loop_phase_margin_deg [dict get $loop loop_margin] 45 180

# Run the power-up from every node at 0 V, quiet mode, clocks stopped
# vdd ramps in 1 ns; the inputs that sit high follow it through their 100 Ohm.
puts "tx: power-up from every node at 0 V"
# A held line keeps bits 0 and 2 on (10) and bits 1 and 3 off (11), so it carries the traffic mean.
set quiet_row {10 11 10 11}
set quiet_modes [lrepeat 4 [select_nodes $quiet_row]]
set quiet_levels [dict create cki 1 ckib 0 ckq 1 ckqb 0]
foreach node {b0d0 b0d1 b1d0 b1d1 b2d0 b2d1 b3d0 b3d1 td0 td1} {
    dict set quiet_levels $node 0
}
set startup_stop 12000.0
set text [spice::header $corner]
append text [spice::cells]
append text ".include \"[file join $root cells levels tx_bundle.sp]\"\n"
append text "Vdd vdd 0 PWL(0 0 1n {vdd})\n"
append text [loads]
dict for {node level} $quiet_levels {
    append text [static_source $node $level]
}
append text "Xtx [bundle_nodes $quiet_modes] tx_bundle\n"
append text ".options klu\n.control\n"
append text "save i(vdd) v(xtx.vbp) v(pad1) v(padc)\n"
append text "tran 10p ${startup_stop}p uic\n$cpu_time"
append text "let supply = -i(vdd)\n"
append text "set wr_singlescale\nset wr_vecnames\n"
append text "wrdata [file join $folder startup_current.txt] supply\n"
append text "meas tran startup_vbp find v(xtx.vbp) at=${startup_stop}p\n"
append text "echo \"startup_vbp = \$&startup_vbp\"\n"
append text "echo bench done\n.endc\n"
set log [run_deck startup "tx_bundle power-up" $text]
set startup [spice::values $log {startup_vbp}]

# The supply settles once every 125 ps average stays within 1 % of the last nanosecond's.
# The count starts one period in, because the record's first point is after time 0.
set startup_units [expr {int($startup_stop / $unit) - 2}]
set status [catch {exec $python [file join $root benches lib tx_settling.py] [file join $folder startup_current.txt] \
    --start [expr {$period * 1e-12}] --skip-ui [expr {$startup_units - 16}] --window-ui 16 --vdd $vdd --current startup=supply 2>@1} report]
puts $report
if {$status} {
    error "tx: the power-up measurement failed"
}
set startup [dict merge $startup [spice::values $report {startup_ma startup_settle_ui}]]

# Run the quiet operating point
puts "tx: quiet operating point by $method"
set nodes [bundle_nodes $quiet_modes]
set start [start_values $nodes [dict merge $quiet_levels {vdd 1 0 0}]]
set text [deck_head]
append text [loads]
dict for {node level} $quiet_levels {
    append text [static_source $node $level]
}
append text "Xtx $nodes tx_bundle\n"
append text [start_cards $start]
append text ".options klu\n.control\n$newton_only"
append text [analysis]
append text $cpu_time
set quiet_names {}
foreach j {1 2 3 4 c} {
    append text [probe quiet_line$j v(pad$j)]
    lappend quiet_names quiet_line$j
}
append text [probe quiet_supply -i(vdd)]
append text [probe quiet_vbp v(xtx.vbp)]
append text [probe quiet_tail_vsd v(vdd)-v(xtx.xbias.tail)]
append text [probe quiet_sink_vds v(xtx.vbp)]
append text [probe quiet_replica_vsd v(vdd)-v(xtx.xbias.ref_common)]
lappend quiet_names quiet_supply quiet_vbp quiet_tail_vsd quiet_sink_vds quiet_replica_vsd
foreach j {1 2 3 4} {
    foreach k {0 1 2 3} {
        append text [probe quiet_source${j}${k}_vsd v(vdd)-v(xtx.xcell$j$k.common)]
        lappend quiet_names quiet_source${j}${k}_vsd
    }
}
foreach k {0 1 2 3} {
    append text [probe quiet_source_clock${k}_vsd v(vdd)-v(xtx.xcell_clock$k.common)]
    lappend quiet_names quiet_source_clock${k}_vsd
}
foreach n {1 2 3 4 5} {
    append text [probe quiet_floor${n}_vsd v(vdd)-v(xtx.xbias.floor${n}_common)]
    lappend quiet_names quiet_floor${n}_vsd
}
append text "echo bench done\n.endc\n"
set log [run_deck quiet "tx_bundle quiet" $text]
set quiet [spice::values $log $quiet_names]
if {$method eq "held" && [regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
    spice::figure held_start_cpu_s $seconds "schematic, held transient of [expr {$hold / 1000}] ns from the start values"
}
foreach j {1 2 3 4} {
    set mean [dict get $quiet quiet_line$j]
    spice::figure mean_line${j}_mv [expr {$mean * 1e3}] "schematic, quiet mode"
    check mean_line${j}_mv [expr {$mean * 1e3}] [expr {$nominal_mean * 1e3 * (1 - $limit_mean_error)}] [expr {$nominal_mean * 1e3 * (1 + $limit_mean_error)}]
}
set startup_time [expr {[dict get $startup startup_settle_ui] * $unit + $period}]
spice::figure startup_ns [expr {$startup_time / 1000}] "schematic, vdd ramped 0 to [dict get $corner vdd] V in 1 ns from every node at 0 V, supply per clock period within 1 % of its end value"
set startup_match [expr {[dict get $startup startup_ma] * 1e-3 / [dict get $quiet quiet_supply] - 1}]
spice::figure startup_against_quiet $startup_match "schematic, supply at the end of the power-up against the quiet operating point"
check startup_ns $startup_time 0 $limit_startup
check startup_against_quiet $startup_match -0.01 0.01

# Report the headroom of every source and of the amplifier
set sources {}
foreach name $quiet_names {
    if {[string match quiet_source*_vsd $name]} {
        lappend sources [dict get $quiet $name]
    }
}
set floors {}
foreach n {1 2 3 4 5} {
    lappend floors [dict get $quiet quiet_floor${n}_vsd]
}
foreach name $quiet_names {
    if {[regexp {^quiet_source(.+)_vsd$} $name -> cell]} {
        spice::figure quiet_source${cell}_vsd_mv [expr {[dict get $quiet $name] * 1e3}] "schematic, quiet"
    }
}
spice::figure quiet_cell_source_vsd_min_mv [expr {[tcl::mathfunc::min {*}$sources] * 1e3}] "schematic, quiet, lowest of the 20 cell sources"
spice::figure quiet_cell_source_vsd_max_mv [expr {[tcl::mathfunc::max {*}$sources] * 1e3}] "schematic, quiet, highest of the 20 cell sources"
foreach n {1 2 3 4 5} {
    spice::figure quiet_floor${n}_source_vsd_mv [expr {[dict get $quiet quiet_floor${n}_vsd] * 1e3}] "schematic, quiet"
}
spice::figure bias_tail_vsd_mv [expr {[dict get $quiet quiet_tail_vsd] * 1e3}] "schematic, quiet, amplifier tail of tx_bias"
spice::figure bias_sink_vds_mv [expr {[dict get $quiet quiet_sink_vds] * 1e3}] "schematic, quiet, vbp sink of tx_bias"
spice::figure bias_replica_vsd_mv [expr {[dict get $quiet quiet_replica_vsd] * 1e3}] "schematic, quiet, replica source of tx_bias"
spice::figure vbp_mv [expr {[dict get $quiet quiet_vbp] * 1e3}] "schematic, quiet"

# Bit streams
set traffic_units [expr {$skip_units + $window_units + 2}]
foreach k {0 1 2 3} seed {0x35 0x21 0x13 0x62} {
    set stream($k) [prbs7 $seed $traffic_units]
    set train_stream($k) [prbs7 $seed [expr {2 * $train_periods}]]
}
set stream(t) [prbs7 0x47 [expr {2 * $train_periods}]]

# Traffic from the quiet operating point
# Selects leave quiet mode half a period before the first clock edge, which is where the
# traffic and the settling count start.
proc traffic_circuit {} {
    global quiet_row stream traffic_units first_edge period quadrature
    set switch [expr {$first_edge - $period / 2}]
    set row {}
    foreach code $quiet_row {
        lappend row [list select1 [expr {[string index $code 1] ? "select0" : "0"}]]
    }
    set nodes [bundle_nodes [lrepeat 4 $row]]
    set levels [dict create cki 0 ckib 1 ckq 0 ckqb 1 td0 0 td1 0 select1 1 select0 1]
    foreach k {0 1 2 3} {
        dict set levels b${k}d0 [lindex $stream($k) 0]
        dict set levels b${k}d1 [lindex $stream($k) 1]
    }
    set start [start_values $nodes [dict merge $levels {vdd 1 0 0}]]
    set text [deck_head]
    append text [loads]
    foreach k {0 1 2 3} {
        append text [pair_sources b${k}d $stream($k) 0]
    }
    append text [pair_sources td [lrepeat $traffic_units 0] $quadrature]
    append text [clock_sources cki 0]
    append text [clock_sources ckq $quadrature]
    foreach select {select1 select0} {
        append text [pwl $select $select {1 0} [list 0 $switch]]
    }
    append text "Xtx $nodes tx_bundle\n"
    append text [start_cards $start]
    return $text
}

# Training on line 1 with the other lines quiet
proc training_circuit {} {
    global quiet_row stream train_stream quadrature
    set modes [list [select_nodes {01 01 01 01}] {*}[lrepeat 3 [select_nodes $quiet_row]]]
    set nodes [bundle_nodes $modes]
    set levels [dict create cki 0 ckib 1 ckq 0 ckqb 1 td0 [lindex $stream(t) 0] td1 [lindex $stream(t) 1]]
    foreach k {0 1 2 3} {
        dict set levels b${k}d0 [lindex $train_stream($k) 0]
        dict set levels b${k}d1 [lindex $train_stream($k) 1]
    }
    set start [start_values $nodes [dict merge $levels {vdd 1 0 0}]]
    set text [deck_head]
    append text [loads]
    foreach k {0 1 2 3} {
        append text [pair_sources b${k}d $train_stream($k) 0]
    }
    append text [pair_sources td $stream(t) $quadrature]
    append text [clock_sources cki 0]
    append text [clock_sources ckq $quadrature]
    append text "Xtx $nodes tx_bundle\n"
    append text [start_cards $start]
    return $text
}

# Headroom of every cell and floor source and of the amplifier tail, echoed by an operating point
proc headroom_probes {tag} {
    set text ""
    set names {}
    foreach j {1 2 3 4 _clock} {
        foreach k {0 1 2 3} {
            append text "let ${tag}_source$j${k}_vsd = v(vdd) - v(xtx.xcell$j$k.common)\necho \"${tag}_source$j${k}_vsd = \$&${tag}_source$j${k}_vsd\"\n"
            lappend names ${tag}_source$j${k}_vsd
        }
    }
    foreach n {1 2 3 4 5} {
        append text "let ${tag}_floor${n}_vsd = v(vdd) - v(xtx.xbias.floor${n}_common)\necho \"${tag}_floor${n}_vsd = \$&${tag}_floor${n}_vsd\"\n"
        lappend names ${tag}_floor${n}_vsd
    }
    append text "let ${tag}_tail_vsd = v(vdd) - v(xtx.xbias.tail)\necho \"${tag}_tail_vsd = \$&${tag}_tail_vsd\"\n"
    lappend names ${tag}_tail_vsd
    return [list $text $names]
}

# Print the headroom of one operating point and its lowest source
proc report_headroom {tag values names note} {
    set lowest {}
    foreach name $names {
        set value [dict get $values $name]
        spice::figure ${name}_mv [expr {$value * 1e3}] $note
        if {![string match *tail* $name]} {
            lappend lowest $value
        }
    }
    spice::figure ${tag}_source_vsd_min_mv [expr {[tcl::mathfunc::min {*}$lowest] * 1e3}] "$note, lowest of the cell and floor sources"
}

# The short form checks the traffic and training operating points and stops
if {$short} {
    if {$method eq "newton"} {
        foreach name {traffic training} {
            puts "tx: $name operating point by newton"
            lassign [headroom_probes ${name}_op] probes names
            set log [run_deck ${name}_op "tx_bundle $name operating point" \
                "[${name}_circuit].options klu\n.control\n${newton_only}op\n${cpu_time}${probes}echo bench done\n.endc\n"]
            report_headroom ${name}_op [spice::values $log $names] $names "schematic, $name operating point"
        }
    }
    foreach failure $failures {
        puts "note: budget missed: $failure"
    }
    puts "tx: short form done at [dict get $corner name], [llength $failures] budgets missed"
    exit 0
}

# Run traffic from the quiet operating point
puts "tx: data traffic from the quiet operating point, $traffic_units UI"
set text [traffic_circuit]
set stop [expr {$first_edge + $traffic_units * $unit}]
append text ".options klu\n.control\n$newton_only"

# save only what the measures read
set saved {i(vdd) v(cki) v(ckq) v(xtx.vbp) v(padc) i(vsensec)}
foreach j {1 2 3 4} {
    lappend saved v(pad$j) i(vsense$j)
}
foreach k {0 1 2 3} {
    lappend saved v(xtx.bit$k) v(xtx.bit${k}b)
}
set sources {}
foreach j {1 2 3 4} {
    foreach k {0 1 2 3} {
        lappend sources xtx.xcell$j$k
    }
}
foreach k {0 1 2 3} {
    lappend sources xtx.xcell_clock$k
}
set source_currents {}
foreach cell $sources {
    lappend saved v($cell.common) @n.$cell.nsource\[ids\]
    lappend source_currents "@n.$cell.nsource\[ids\]"
}
foreach n {1 2 3 4 5} {
    lappend saved v(xtx.xbias.floor${n}_common) @n.xtx.xbias.nfloor${n}_source\[ids\]
    lappend source_currents "@n.xtx.xbias.nfloor${n}_source\[ids\]"
}
set bias_currents {}
foreach device {ndiode ntail nbias_diode nref_source} {
    lappend saved @n.xtx.xbias.$device\[ids\]
    lappend bias_currents "@n.xtx.xbias.$device\[ids\]"
}
lappend saved @r.xtx.xbias.rset_top\[i\]
append text "save [join $saved]\n"
append text "tran 0.5p ${stop}p 0 1p [expr {$method eq "held" ? "uic" : ""}]\n$cpu_time"

# currents of the supply, of the cell and floor sources, and of the bias
append text "let supply = -i(vdd)\n"
append text "let sources = -([join $source_currents " + "])\n"
append text "let biasing = -([join $bias_currents " + "]) + @r.xtx.xbias.rset_top\[i\]\n"
append text "let cells_floors_bias = sources + biasing\n"
append text "set wr_singlescale\nset wr_vecnames\n"
append text "wrdata [file join $folder settle_currents.txt] supply cells_floors_bias\n"
append text "wrdata [file join $folder traffic_lines.txt] v(pad1) v(pad2) v(pad3) v(pad4)\n"
append text [modal_vectors]

# measures after the skipped units
set window_start [expr {$first_edge + $skip_units * $unit}]
set window_stop [expr {$window_start + $window_units * $unit}]
set names {}
foreach k {0 1 2 3} {
    lassign [transition_measures bit$k $stream($k) cki 0 current$k voltage$k $skip_units [expr {$skip_units + $edge_units}]] measures found
    append text $measures
    lappend names {*}$found
    foreach node [list xtx.bit$k xtx.bit${k}b] tag [list mux$k mux${k}b] {
        append text [rising_edge $tag v($node) [expr {0.2 * $vdd}] [expr {0.8 * $vdd}] $window_start]
        lappend names ${tag}_edge ${tag}_t20 ${tag}_t80
    }
}
append text "let clock_current = i(vsensec)\n"
append text "meas tran clock_mean avg v(padc) from=${window_start}p to=${window_stop}p\n"
append text "meas tran clock_vmax max v(padc) from=${window_start}p to=${window_stop}p\n"
append text "meas tran clock_vmin min v(padc) from=${window_start}p to=${window_stop}p\n"
append text "let clock_v20 = clock_vmin + 0.2 * (clock_vmax - clock_vmin)\nlet clock_v80 = clock_vmin + 0.8 * (clock_vmax - clock_vmin)\n"
append text "meas tran clock_imax max clock_current from=${window_start}p to=${window_stop}p\n"
append text "meas tran clock_imin min clock_current from=${window_start}p to=${window_stop}p\n"
append text "let clock_imid = (clock_imax + clock_imin) / 2\n"
set rise [expr {$first_edge + $quadrature + $skip_units * $unit}]
append text "meas tran clock_delay trig v(ckq) val=[expr {$vdd / 2}] td=[expr {$rise - 20}]p cross=1 targ clock_current val=\$&clock_imid td=${rise}p rise=1\n"
append text [rising_edge clock v(padc) \$&clock_v20 \$&clock_v80 $rise]
append text "meas tran vbp_min min v(xtx.vbp) from=${window_start}p to=${window_stop}p\n"
append text "meas tran vbp_max max v(xtx.vbp) from=${window_start}p to=${window_stop}p\n"
foreach name {clock_mean clock_vmax clock_vmin clock_delay vbp_min vbp_max} {
    append text "echo \"$name = \$&$name\"\n"
    lappend names $name
}
lappend names clock_edge clock_t20 clock_t80
foreach cell $sources {
    set tag [string map {xtx.xcell ""} $cell]
    append text "let vsd_$tag = $vdd - v($cell.common)\n"
    append text "meas tran vsd_min_$tag min vsd_$tag from=${window_start}p to=${window_stop}p\n"
    append text "echo \"vsd_min_$tag = \$&vsd_min_$tag\"\n"
    lappend names vsd_min_$tag
}
foreach n {1 2 3 4 5} {
    append text "let vsd_floor$n = $vdd - v(xtx.xbias.floor${n}_common)\n"
    append text "meas tran vsd_min_floor$n min vsd_floor$n from=${window_start}p to=${window_stop}p\n"
    append text "echo \"vsd_min_floor$n = \$&vsd_min_floor$n\"\n"
    lappend names vsd_min_floor$n
}
append text "echo bench done\n.endc\n"
set log [run_deck settle "tx_bundle traffic from quiet" $text]
set data [spice::values $log $names]

# Report the settling and the power once settled
set status [catch {exec $python [file join $root benches lib tx_settling.py] [file join $folder settle_currents.txt] \
    --start [expr {$first_edge * 1e-12}] --skip-ui $skip_units --window-ui $window_units --vdd $vdd \
    --current supply=supply --current cells_floors_bias=cells_floors_bias 2>@1} report]
puts $report
if {$status} {
    error "tx: the settling measurement failed"
}
set settle [spice::values $report {supply_ma supply_mw supply_settle_ui supply_window_change
    cells_floors_bias_ma cells_floors_bias_mw cells_floors_bias_settle_ui cells_floors_bias_window_change}]
set total [dict get $settle supply_mw]
set static [dict get $settle cells_floors_bias_mw]
spice::figure power_total_mw $total "schematic, vdd, settled traffic, $window_units UI after $skip_units"
spice::figure power_cells_floors_bias_mw $static "schematic, the same window, 20 cell and 5 floor sources and tx_bias"
spice::figure power_mux_select_mw [expr {$total - $static}] "schematic, the same window, muxes, selects and cell drivers"
if {$typical} {
    check power_cells_floors_bias_mw $static 0 [expr {$limit_cell_power * 1e3}]
    check power_mux_select_mw [expr {$total - $static}] 0 [expr {$limit_logic_power * 1e3}]
}

# The muxes' and selects' current follows the data pattern from period to period, so the
# settling time is read from the cells, floors and bias, the part of the supply that vbp sets.
spice::figure settle_ui [dict get $settle cells_floors_bias_settle_ui] "schematic, cell, floor and bias currents averaged per clock period, within 1 % of their final value"
spice::figure window_change [dict get $settle supply_window_change] "schematic, whole TX supply, fitted change over $window_units UI after $skip_units UI"
spice::figure window_change_cells_floors_bias [dict get $settle cells_floors_bias_window_change] "schematic, cell, floor and bias currents, the same fit"
spice::figure supply_period_spread [dict get $settle supply_window_spread] "schematic, whole TX supply, largest less smallest period average in the window, from the data pattern"
spice::figure supply_period_settle_ui [dict get $settle supply_settle_ui] "schematic, whole TX supply per clock period within 1 %, which the data pattern alone prevents"
check settle_ui [dict get $settle cells_floors_bias_settle_ui] 0 $limit_settle_units
check window_change [dict get $settle supply_window_change] -$limit_window_change $limit_window_change
check window_change_cells_floors_bias [dict get $settle cells_floors_bias_window_change] -$limit_window_change $limit_window_change
spice::figure vbp_ripple_mv [expr {([dict get $data vbp_max] - [dict get $data vbp_min]) * 1e3}] "schematic, vbp peak to peak over the counted window"

# Report the headroom of the sources under traffic
set lowest {}
dict for {name value} $data {
    if {[string match vsd_min_* $name] && ![string match vsd_min_floor* $name]} {
        lappend lowest $value
    }
}
spice::figure traffic_cell_source_vsd_min_mv [expr {[tcl::mathfunc::min {*}$lowest] * 1e3}] "schematic, lowest of the 20 cell sources over the counted window"
foreach n {1 2 3 4 5} {
    spice::figure traffic_floor${n}_source_vsd_min_mv [expr {[dict get $data vsd_min_floor$n] * 1e3}] "schematic, lowest over the counted window"
}

# Report each bit
set bit_delays {}
foreach k {0 1 2 3} {
    set delays [series $data bit${k}_delay_*]
    set edges [series $data bit${k}_edge_*]
    if {[llength $delays] < 4 || [llength $edges] < 4} {
        error "bit $k has only [llength $delays] transitions and [llength $edges] edges into runs"
    }
    lassign [stats $delays] mean low high
    lassign [stats $edges] edge_mean edge_low edge_high
    spice::figure bit${k}_delay_ps [expr {$mean * 1e12}] "schematic, cki edge to modal current crossing, [llength $delays] transitions"
    spice::figure bit${k}_delay_range_ps [expr {($high - $low) * 1e12}]
    spice::figure bit${k}_pad_edge_ps [expr {$edge_mean * 1e12}] "schematic, modal pad voltage 20-80 %, [llength $edges] edges into runs of two or more"
    spice::figure bit${k}_pad_edge_max_ps [expr {$edge_high * 1e12}]
    set swing [expr {[dict get $data bit${k}_vmax] - [dict get $data bit${k}_vmin]}]
    spice::figure bit${k}_swing_mv [expr {$swing * 1e3}] "schematic, peak to peak on every line"
    foreach tag [list mux$k mux${k}b] {
        spice::figure ${tag}_edge_ps [expr {[dict get $data ${tag}_edge] * 1e12}] "schematic, 20-80 % at the select inputs"
        if {$typical} {
            check ${tag}_edge_ps [expr {[dict get $data ${tag}_edge] * 1e12}] 0 $limit_mux_edge
        }
    }
    if {$typical} {
        check bit${k}_pad_edge_max_ps [expr {$edge_high * 1e12}] 0 $limit_pad_edge
    }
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
if {$typical} {
    check clock_pad_edge_ps [expr {[dict get $data clock_edge] * 1e12}] 0 $limit_pad_edge
}
set match [expr {($clock_mean - [dict get $quiet quiet_line1]) * 1e3}]
spice::figure clock_mean_match_mv $match "schematic, clock line mean less the data lines' quiet mean"
check clock_mean_match_mv $match [expr {-1e3 * $limit_mean_match}] [expr {1e3 * $limit_mean_match}]

# Fit each line's level on the four bits over one PRBS7 period, from the bits' own delay
proc line_levels {record streams first delay skip count} {
    global python root
    set arguments {}
    foreach j {1 2 3 4} {
        lappend arguments --line line$j=v(pad$j)
    }
    dict for {name bits} $streams {
        lappend arguments --stream $name=[join $bits ""]
    }
    set status [catch {exec $python [file join $root benches lib tx_levels.py] $record {*}$arguments \
        --first-edge [expr {$first * 1e-12}] --unit [expr {$::unit * 1e-12}] --delay $delay \
        --skip $skip --count $count 2>@1} report]
    puts $report
    if {$status} {
        error "tx: the line level measurement failed"
    }
    return $report
}
set traffic_streams {}
foreach k {0 1 2 3} {
    dict set traffic_streams bit$k $stream($k)
}
set names {}
foreach j {1 2 3 4} {
    lappend names line${j}_mean
    foreach k {0 1 2 3} {
        lappend names line${j}_step_bit$k
    }
}
set report [line_levels [file join $folder traffic_lines.txt] $traffic_streams $first_edge [lindex [stats $bit_delays] 0] $skip_units 127]
set levels [spice::values $report $names]

# Report each bit's step on every line
foreach k {0 1 2 3} {
    foreach j {1 2 3 4} {
        spice::figure bit${k}_step_line${j}_mv [expr {[dict get $levels line${j}_step_bit$k] * 1e3}] "schematic, line $j voltage from bit $k at 0 to 1, fitted on 127 bit middles"
    }
}

# Check the quiet lines against the traffic mean
# A held line must carry the traffic mean, and OFFSET_CAL trims against the quiet level.
foreach j {1 2 3 4} {
    set traffic_mean($j) [dict get $levels line${j}_mean]
    spice::figure traffic_mean_line${j}_mv [expr {$traffic_mean($j) * 1e3}] "schematic, time average over one PRBS7 period less each bit's share of its imbalance"
    set difference [expr {([dict get $quiet quiet_line$j] - $traffic_mean($j)) * 1e3}]
    spice::figure quiet_less_traffic_line${j}_mv $difference "schematic, quiet mode"
    if {abs($difference) > $limit_held_match * 1e3} {
        lappend failures [format "quiet line %d sits %.3f mV from the traffic mean, beyond %.1f mV" $j $difference [expr {$limit_held_match * 1e3}]]
    }
}

# Run the training mode on line 1 with the other lines quiet
puts "tx: training on line 1, $train_periods clock periods"
set units [expr {2 * $train_periods}]
set text [training_circuit]
# The launch delays put the line current 100 to 170 ps after its clock edge, so the run ends two
# periods after the last measured edge, and each level is sampled the traffic's mean delay after
# the middle of its run.
set stop [expr {$first_edge + ($train_periods + 2) * $period}]
set train_lag [expr {[lindex [stats $bit_delays] 0] * 1e12}]
append text ".options klu\n.control\n$newton_only"
append text "tran 0.5p ${stop}p 0 1p [expr {$method eq "held" ? "uic" : ""}]\n$cpu_time"
append text "set wr_singlescale\nset wr_vecnames\n"
append text "wrdata [file join $folder train_lines.txt] v(pad1) v(pad2) v(pad3) v(pad4)\n"
set start_time [expr {$first_edge + 2 * $train_skip * $unit}]
set window_stop [expr {$start_time + int(($stop - $start_time) / $period) * $period - $period}]
lassign [transition_measures train $stream(t) ckq $quadrature i(vsense1) v(pad1) [expr {2 * $train_skip}] [expr {$units - 1}] $train_lag] measures names
append text $measures
foreach j {2 3 4} {
    append text "meas tran held${j}_vmax max v(pad$j) from=${start_time}p to=${window_stop}p\n"
    append text "meas tran held${j}_vmin min v(pad$j) from=${start_time}p to=${window_stop}p\n"
    append text "let held${j}_ripple = held${j}_vmax - held${j}_vmin\necho \"held${j}_ripple = \$&held${j}_ripple\"\n"
    lappend names held${j}_ripple
}
foreach node {xtx.train xtx.train1} tag {train_mux train_buffer} {
    append text [rising_edge $tag v($node) [expr {0.2 * $vdd}] [expr {0.8 * $vdd}] $start_time]
    lappend names ${tag}_edge ${tag}_t20 ${tag}_t80
}
append text "echo bench done\n.endc\n"
set log [run_deck train "tx_bundle training on line 1" $text]
set train [spice::values $log $names]
lassign [stats [series $train train_delay_*]] mean low high
set train_delay $mean
lassign [stats [series $train train_edge_*]] edge_mean edge_low edge_high
spice::figure train_delay_ps [expr {$mean * 1e12}] "schematic, ckq edge to line 1 current crossing, [llength [series $train train_delay_*]] transitions"
spice::figure train_pad_edge_max_ps [expr {$edge_high * 1e12}] "schematic, line 1 pad 20-80 %, edges into runs of two or more"
spice::figure train_swing_mv [expr {([dict get $train train_vmax] - [dict get $train train_vmin]) * 1e3}] "schematic, line 1 peak to peak"
foreach j {2 3 4} {
    spice::figure held${j}_ripple_mv [expr {[dict get $train held${j}_ripple] * 1e3}] "schematic, quiet line $j peak to peak"
}
foreach tag {train_mux train_buffer} {
    spice::figure ${tag}_edge_ps [expr {[dict get $train ${tag}_edge] * 1e12}] "schematic, 20-80 %"
    if {$typical} {
        check ${tag}_edge_ps [expr {[dict get $train ${tag}_edge] * 1e12}] 0 $limit_mux_edge
    }
}
if {$typical} {
    check train_pad_edge_max_ps [expr {$edge_high * 1e12}] 0 $limit_pad_edge
}

# Check the held lines against the traffic mean, with line 1's own imbalance taken out
# The window ends before the last bit's middle leaves the record at the slowest corner.
set report [line_levels [file join $folder train_lines.txt] [dict create train $stream(t)] \
    [expr {$first_edge + $quadrature}] $train_delay [expr {2 * $train_skip}] 28]
set names {}
foreach j {2 3 4} {
    lappend names line${j}_mean
}
set levels [spice::values $report $names]
foreach j {2 3 4} {
    set difference [expr {([dict get $levels line${j}_mean] - $traffic_mean($j)) * 1e3}]
    spice::figure held${j}_less_traffic_mv $difference "schematic, line $j held while line 1 trains"
    if {abs($difference) > $limit_held_match * 1e3} {
        lappend failures [format "held line %d sits %.3f mV from the traffic mean, beyond %.1f mV" $j $difference [expr {$limit_held_match * 1e3}]]
    }
}

# Report budget misses as notes, so that every figure still reaches sign-off
foreach failure $failures {
    puts "note: budget missed: $failure"
}
puts "tx: done at [dict get $corner name], [llength $failures] budgets missed"
spice::finish tx $corner
