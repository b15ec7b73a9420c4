# Lane deck, codes and operating point

source [file join [file dirname [info script]] nodeset.tcl]
source [file join [file dirname [info script]] bundle.tcl]
source [file join [file dirname [info script]] transmit.tcl]

namespace eval lane {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable ui 62.5e-12
    variable period 125e-12
    variable edge 10e-12
    variable source_ohms 100
    # bit times simulated per line, and the start of the compared window
    # The reference settles in about 3 ns from the operating point's static clock line, and the TX
    # bias must settle within 60 UI of traffic, so decisions count from 4 ns on. 208 UI then leave
    # 144 decisions on each decoded bit, so at least 127 are compared up to a latency of 17 UI
    # (5 at tt).
    variable count 208
    variable settle 4e-9
    # the latest line sits this many codes above code 0, so data can still move earlier
    variable floor_code 4
    # the latest line launches at this code, and the launch delay codes whose delay is simulated
    variable launch_floor 2
    variable launch_codes {0 2 4 8 10 12 14 16 20 31}
    # line buffer codes whose delay is simulated; the others are interpolated
    variable measured_codes {0 4 8 12 16 20 24 28 31}
    # centring codes whose clock path is simulated, in one transient
    # rx_c2c's delay at ss_hot read 20 ps short at 0.2 ns, before its input coupling had settled.
    variable clock_codes {0 8 16 24 31}
    variable clock_first 1.2e-9
    variable clock_dwell 0.925e-9
    variable clock_wait 0.375e-9
    # time step control of the lane transient
    # The trapezoidal rule at a 2 ps largest step follows a 0.5 ps Gear run as closely as Gear at
    # 1 ps does (0.6 mV on the decoded bits, 0.2 ps on the slicer clock), at about half the points.
    variable max_step 2p
    variable options "method=trap reltol=1e-3 klu"
    # 1 GOhm from every node to ground while the operating points are solved
    # The deskew units that are switched off leave nodes held only by leakage, on which Newton
    # never settles. The shunt costs under 1 nA a node, and the transient runs without it.
    variable shunt 1e9
}

# Python of the project
proc lane::python {} {
    variable root
    set python [file join $root build venv bin python]
    if {![file executable $python]} {
        error "no python environment at $python; run 'make venv'"
    }
    return $python
}

# Run a python step of the lane and return what it printed
proc lane::report {args} {
    variable root
    set here [pwd]
    cd $root
    set status [catch {exec [python] [file join $root benches lane_report.py] {*}$args 2>@1} text]
    cd $here
    if {$status} {
        error "lane_report.py $args failed:\n$text"
    }
    return $text
}

# Stimulus bits, one list per stream
proc lane::stimulus {folder count} {
    set path [file join $folder stimulus.txt]
    report stimulus --bits $count --out $path
    set streams {}
    set handle [open $path]
    foreach line [split [string trim [read $handle]] \n] {
        lassign [split $line :] name bits
        dict set streams [string trim $name] [string trim $bits]
    }
    close $handle
    foreach name {bit0 bit1 bit2 bit3 train aggressor1 aggressor2 aggressor3 aggressor4} {
        if {![dict exists $streams $name]} {
            error "stimulus has no stream $name"
        }
    }
    return $streams
}

# PWL text of a bit stream: one value per slot, linear edges
proc lane::pwl {values slot start edge low high} {
    set points [list 0 [expr {[lindex $values 0] ? $high : $low}]]
    set previous [lindex $values 0]
    set index 0
    foreach value $values {
        if {$value != $previous} {
            set t [expr {$start + $index * $slot}]
            lappend points [format %.4g [expr {$t - $edge / 2}]] [expr {$previous ? $high : $low}]
            lappend points [format %.4g [expr {$t + $edge / 2}]] [expr {$value ? $high : $low}]
            set previous $value
        }
        incr index
    }
    set text "PWL("
    set column 0
    foreach {t v} $points {
        append text "$t $v "
        if {[incr column] % 8 == 0} {
            append text "\n+ "
        }
    }
    return "[string trimright $text] )"
}

# A bench source behind its source impedance
proc lane::source {name node shape} {
    variable source_ohms
    return "V$name ${node}_src 0 $shape\nR$name ${node}_src $node $source_ohms\n"
}

# Bits of a code as net names tied to the rails
proc lane::code_nets {value width {supply vdd_rx}} {
    set nets {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend nets [expr {($value >> $bit) & 1 ? $supply : "vss"}]
    }
    return $nets
}

# Models, cells, the bundles and the channel
proc lane::includes {corner} {
    variable root
    set text [spice::header $corner]
    append text [spice::cells]
    foreach level {tx_bundle rx_bundle} {
        append text ".include \"[file join $root cells levels $level.sp]\"\n"
    }
    append text ".include \"[file join $root channel channel.sp]\"\n\n"
    return $text
}

# Bench sources of the transmitter and the aggressors
proc lane::sources {corner streams} {
    variable ui
    variable period
    variable edge
    set vdd [dict get $corner vdd]

    # supplies of the IP and of the bench
    set text "Vtx vdd_tx 0 {vdd}\nVrx vdd_rx 0 {vdd}\nVss vss 0 0\n\n"

    # clocks: CK_I rises at t = period, CK_Q a quarter period later
    set start $period
    set high [expr {$period / 2 - $edge}]
    set quarter [expr {$period / 4}]
    foreach name {cki ckib ckq ckqb} delay [list 0 0 $quarter $quarter] inverted {0 1 0 1} {
        set levels [expr {$inverted ? "$vdd 0" : "0 $vdd"}]
        set shape "PULSE($levels [expr {$start + $delay - $edge / 2}] $edge $edge $high $period)"
        append text [source $name $name $shape]
    }

    # data pairs: d0 is taken at CK_I rising and changes at falling, d1 the reverse
    foreach stream {bit0 bit1 bit2 bit3 train} prefix {b0 b1 b2 b3 t} {
        set even {}
        set odd {}
        foreach {first second} [dict get $streams $stream] {
            lappend even $first
            lappend odd $second
        }
        append text [source ${prefix}d0 ${prefix}d0 [pwl $even $period [expr {$start - $period / 2}] $edge 0 $vdd]]
        append text [source ${prefix}d1 ${prefix}d1 [pwl $odd $period $start $edge 0 $vdd]]
    }

    # aggressors: line-like levels from a 70 ohm source
    foreach index {1 2 3 4} {
        set values [dict get $streams aggressor$index]
        append text "Va$index ta${index}_src 0 [pwl $values $ui [expr {$start + ($index - 1) * $ui / 4}] 15e-12 0.122 0.322]\n"
        append text "Rta$index ta${index}_src ta$index 70\nXpa$index ta$index vdd_tx vss pad_esd\n"
    }
    return "$text\n"
}

# Transmitter in data mode with its line pads and source terminations, launched at its codes
proc lane::transmitter {codes} {
    set selects [lrepeat 32 vss]
    set launch {}
    foreach code [dict get $codes launch] {
        lappend launch {*}[code_nets $code 5 vdd_tx]
    }
    set text "Xtx b0d0 b0d1 b1d0 b1d1 b2d0 b2d1 b3d0 b3d1 td0 td1 cki ckib ckq ckqb\n+ $selects\n+ $launch\n+ t1 t2 t3 t4 tc vdd_tx vss tx_bundle\n"
    foreach line {t1 t2 t3 t4 tc} {
        append text "Xterm_$line $line vdd_tx vss term70\nXpad_$line $line vdd_tx vss pad_esd\n"
    }
    return "$text\n"
}

# Receiver with its codes tied off
proc lane::receiver {codes} {
    set nets {}
    foreach code [dict get $codes deskew] {
        lappend nets {*}[code_nets $code 5]
    }
    lappend nets {*}[code_nets [dict get $codes centre] 5]
    lappend nets {*}[code_nets [dict get $codes duty] 4]
    foreach trim [dict get $codes trim] {
        lappend nets {*}[code_nets $trim 7]
    }
    return "Xrx r1 r2 r3 r4 rc\n+ $nets\n+ q0e q0o q1e q1o q2e q2o q3e q3o vdd_rx vss rx_bundle\n\n"
}

# Far ends of the aggressor lines
proc lane::aggressor_ends {} {
    set text ""
    foreach index {1 2 3 4} {
        append text "Xra$index ra$index vdd_rx vss term70\nXqa$index ra$index vdd_rx vss pad_esd\n"
    }
    return $text
}

# The whole lane, without its analysis
proc lane::netlist {corner streams codes} {
    set text [includes $corner]
    append text [sources $corner $streams]
    append text [aggressor_ends]
    append text [transmitter $codes]
    append text "Xchannel t1 t2 t3 t4 tc ta1 ta2 ta3 ta4 r1 r2 r3 r4 rc ra1 ra2 ra3 ra4 vss channel\n\n"
    append text [receiver $codes]
    return $text
}

# Vectors that the lane report reads
proc lane::vectors {} {
    set vectors {}
    foreach bit {0 1 2 3} {
        lappend vectors "v(xrx.dec${bit}p)" "v(xrx.dec${bit}n)"
    }
    lappend vectors v(xrx.ck) v(xrx.ckb) v(xrx.ref)
    foreach bit {0 1 2 3} {
        lappend vectors v(q${bit}e) v(q${bit}o)
    }
    lappend vectors i(vtx) i(vrx)
    return $vectors
}

# Transient deck of the whole lane, started from the lane's operating point
proc lane::deck {corner folder streams codes stop} {
    variable max_step
    variable options
    set text [netlist $corner $streams $codes]
    append text ".include \"[file join $folder start.ic]\"\n"
    append text ".options $options\n"
    append text ".control\noptran 1 0 0 0 1n 0\nsave [join [vectors]]\n"
    append text "tran 0.5p [format %.4g $stop] 0 $max_step\n"
    append text "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "wrdata [file join $folder waves.txt] [join [vectors]]\nrusage all\necho bench done\n.endc\n"
    return $text
}

# DC resistance of each channel line, from its series resistors
# At DC the inductors are shorts and the dielectric branches open, so a line is its series resistors.
proc lane::channel_resistance {} {
    variable root
    set handle [open [file join $root channel channel.sp]]
    set text [read $handle]
    close $handle
    set total {}
    foreach label {1 2 3 4 c a1 a2 a3 a4} {
        dict set total $label 0.0
    }
    foreach {-> label value} [regexp -all -inline -line {^R(1|2|3|4|c|a[1-4]|x3)_\d+ \S+ \S+ (\S+)$} $text] {
        set label [expr {$label eq "x3" ? 3 : $label}]
        dict set total $label [expr {[dict get $total $label] + $value}]
    }
    dict for {label value} $total {
        if {$value <= 0} {
            error "channel line $label has no series resistance in channel.sp"
        }
    }
    return $total
}

# Logic levels of the transmitter at the start of the stimulus, as nodesets
# The launch delays' latches leave Newton and gmin stepping without a point, so every logic node
# of the bundle gets its level from a switch-level pass over its transistors. Their starved
# sources conduct at any working vbp, so the pass takes vbp low, and the bias and lines are left
# to Newton.
proc lane::tx_nodesets {corner folder streams codes} {
    variable root
    set vdd [dict get $corner vdd]
    set fixed [dict create vdd_tx 1 vss 0 0 0 cki 0 ckib 1 ckq 0 ckqb 1 xtx.vbp 0]
    foreach stream {bit0 bit1 bit2 bit3 train} prefix {b0 b1 b2 b3 t} {
        lassign [dict get $streams $stream] first second
        dict set fixed ${prefix}d0 $first
        dict set fixed ${prefix}d1 $second
    }
    set instance [string map {"\n+" " "} [transmitter $codes]]
    set nets [lrange [lindex [split $instance \n] 0] 1 end-1]
    set paths {}
    foreach {-> path} [regexp -all -inline -line {^\.include "([^"]+)"$} [spice::cells]] {
        lappend paths $path
    }
    lappend paths [file join $root cells levels tx_bundle.sp]
    set devices [nodeset::flatten [nodeset::read $paths] xtx $nets tx_bundle]
    set analog {xtx.xbias.* xtx.vbp *.common t1 t2 t3 t4 tc}
    set levels [nodeset::solve $devices $fixed $analog]
    set drop [expr {0.025 + 0.105 * [dict get $corner temp] / 105.0}]
    set values [nodeset::volts $devices $fixed $levels $vdd $drop]
    dict for {node level} $fixed {
        dict unset values $node
    }

    # bias from tx_bias alone, its floors at the lines' level; every cell's common node sits
    # where the replica's does, because each cell is made of the replica's fingers
    set body "[spice::header $corner][spice::cells]Vdd vdd 0 {vdd}\n"
    foreach floor {1 2 3 4 5} {
        append body "Vfloor$floor floor$floor 0 0.11\n"
    }
    append body "Xbias vbp floor1 floor2 floor3 floor4 floor5 vdd 0 tx_bias\n.options rshunt=1e9\n"
    append body ".control\noptran 1 1 1 0 1n 0\nop\nwrnodev [file join $folder tx_bias.ic]\necho bench done\n.endc\n"
    spice::run $folder tx_bias "tx_bias alone, floors at the lines' level" $body -held refuse
    dict for {node volts} [spice::read_solution [file join $folder tx_bias.ic]] {
        if {[string match xbias.* $node]} {
            dict set values xtx.$node $volts
        } elseif {$node eq "vbp"} {
            dict set values xtx.vbp $volts
        }
    }
    set common [dict get $values xtx.xbias.ref_common]
    foreach device $devices {
        set source [lindex $device 4]
        if {[string match *.common $source] && ![string match xtx.xbias.* $source]} {
            dict set values $source $common
        }
    }
    return $values
}

# Operating point of the transmitter bundle, loaded by the channel's DC resistance and the RX ends
proc lane::tx_point {corner folder streams codes} {
    set text [includes $corner]
    append text [sources $corner $streams]
    append text [aggressor_ends]
    append text [transmitter $codes]
    dict for {label ohms} [channel_resistance] {
        append text "Rdc_$label t$label r$label [format %.6g $ohms]\n"
    }
    foreach line {r1 r2 r3 r4 rc} {
        append text "Xrxpad_$line $line vdd_rx vss pad_esd\n"
    }
    append text "Xtermnet r1 r2 r3 r4 vdd_rx vss rx_termnet\nXtermc rc vdd_rx vss term70\n"
    append text "[spice::nodesets [tx_nodesets $corner $folder $streams $codes]]\n.options $lane::options\n"
    return [spice::operating_point $folder tx_point "amamode transmitter operating point, [dict get $corner name]" \
        $text -stepping 1 -shunt $lane::shunt]
}

# Operating point of the receiver bundle, its pads held at the transmitter's levels
# Newton from zero fails on the whole receiver at ss_hot, so it starts from nodesets that each
# block's own operating point gives.
proc lane::rx_point {corner folder codes pads} {
    variable root
    set text [includes $corner]
    append text "Vrx vdd_rx 0 {vdd}\nVss vss 0 0\n"
    dict for {line volts} $pads {
        append text "Vpad_$line $line 0 $volts\n"
    }
    set instance [receiver $codes]
    append text $instance
    set known [dict merge $pads [dict create vdd_rx [dict get $corner vdd] vss 0.0]]
    set nets [lrange [string map {"\n+" " "} $instance] 1 end-1]
    set nodesets [bundle::nodesets $corner $folder rx_blocks [file join $root cells levels rx_bundle.sp] \
        rx_bundle xrx $nets $known]
    append text "[spice::nodesets $nodesets]\n.options $lane::options\n"
    return [spice::operating_point $folder rx_point "amamode receiver operating point, [dict get $corner name]" \
        $text -shunt $lane::shunt]
}

# Operating point of the whole lane by Newton from the two bundles' own operating points
# Newton, gmin stepping and source stepping from zero all fail on the whole lane, and a
# held transient of it took 12 to 23 minutes, mostly waiting on the TX bias loop. Each bundle
# on its own finds its point within seconds, so their solutions are handed to the lane as
# nodesets, and Newton on the lane then only has to settle the channel and the small
# differences between the bundles' loads and the lane's.
proc lane::operating_point {corner folder streams codes} {
    set started [spice::cpu_seconds]
    set tx [tx_point $corner $folder $streams $codes]
    puts "lane: transmitter operating point by [dict get $tx method] in [format %.1f [dict get $tx cpu]] CPU-s"
    set solution [spice::read_solution [dict get $tx path]]
    set pads {}
    foreach line {r1 r2 r3 r4 rc} {
        dict set pads $line [dict get $solution $line]
    }
    puts "lane: RX pads (mV) [lmap line {r1 r2 r3 r4 rc} {format %.1f [expr {[dict get $pads $line] * 1e3}]}], vbp [format %.3f [dict get $solution xtx.vbp]] V"
    set rx [rx_point $corner $folder $codes $pads]
    puts "lane: receiver operating point by [dict get $rx method] in [format %.1f [dict get $rx cpu]] CPU-s"

    # hand both solutions to the lane; the pads come from the transmitter's run
    set nodesets [dict merge [spice::read_solution [dict get $rx path]] [spice::read_solution [dict get $tx path]]]
    set text [netlist $corner $streams $codes]
    append text "[spice::nodesets $nodesets]\n.options $lane::options\n"
    set lane [spice::operating_point $folder operating "amamode lane operating point, [dict get $corner name]" \
        $text -shunt $lane::shunt]
    puts "lane: lane operating point by [dict get $lane method] from [dict size $nodesets] nodesets in [format %.1f [dict get $lane cpu]] CPU-s"

    # the transient starts from the whole solution
    set solution [spice::read_solution [dict get $lane path]]
    puts "lane: vbp [format %.3f [dict get $solution xtx.vbp]] V, ref [format %.4f [dict get $solution xrx.ref]] V, ck [format %.3f [dict get $solution xrx.ck]] V, ckb [format %.3f [dict get $solution xrx.ckb]] V"
    set handle [open [file join $folder start.ic] w]
    puts $handle [spice::initial_conditions $solution]
    close $handle
    set total [expr {[spice::cpu_seconds] - $started}]
    puts "lane: operating point took [format %.1f $total] CPU-s in all"
    return $total
}

# Channel with every line's terminations and pads, the modal network at the bundle's RX end
proc lane::channel_ends {supply} {
    variable root
    set text ".include \"[file join $root channel channel.sp]\"\n"
    foreach node {t1 t2 t3 t4 tc ta1 ta2 ta3 ta4 rc ra1 ra2 ra3 ra4} {
        append text "Xterm_$node $node $supply 0 term70\nXpad_$node $node $supply 0 pad_esd\n"
    }
    foreach node {r1 r2 r3 r4} {
        append text "Xpad_$node $node $supply 0 pad_esd\n"
    }
    append text "Xtermnet r1 r2 r3 r4 $supply 0 rx_termnet\n"
    append text "Xchannel t1 t2 t3 t4 tc ta1 ta2 ta3 ta4 r1 r2 r3 r4 rc ra1 ra2 ra3 ra4 0 channel\n"
    return $text
}

# Arrival of each data line's edges and of the clock line's 8 GHz tone at the RX pads
# A data line takes a current step behind its termination, one line at a time, and arrives when it
# reaches half its final level. The clock line carries the clock cells' current (1.1 to 5.1 mA at
# rscale 1) at 8 GHz and arrives where it crosses its own mean. Its phase delay at 8 GHz is about
# 5 ps shorter than a step's, which is why the clock line is not timed by a step.
proc lane::arrivals {corner folder} {
    variable period
    set body [spice::header $corner][spice::cells]
    append body ".options klu\nVdd vdd 0 {vdd}\n[channel_ends vdd]"

    # drive one data line with a 10 ps current step behind its termination
    set arrivals {}
    foreach line {1 2 3 4} {
        set deck "${body}Istep 0 t$line PWL(0 0 100p 0 110p 2m)\n.control\ntran 0.5p 700p\n"
        append deck "let half = 0.5 * v(r$line)\[length(v(r$line)) - 1\]\n"
        append deck "meas tran arrival when v(r$line) = half rise = 1\n"
        append deck "echo \"arrival = \$&arrival\"\necho bench done\n.endc\n"
        set log [spice::run $folder skew$line "line $line arrival" $deck]
        lappend arrivals [expr {[dict get [spice::values $log arrival] arrival] - 105e-12}]
    }

    # drive the clock line at 8 GHz and time it over three cycles once the line has settled
    set currents [transmit::currents]
    set low [transmit::value [dict get $currents clock_low]]
    set high [transmit::value [dict get $currents clock_high]]
    set deck "${body}Iclock 0 tc PULSE($low $high 100p 10p 10p 52.5p $period)\n"
    append deck ".control\ntran 0.5p 2.2n\nmeas tran clock_mean avg v(rc) from=1.7n to=2.2n\n"
    append deck "meas tran clock_low min v(rc) from=1.7n to=2.2n\nmeas tran clock_high max v(rc) from=1.7n to=2.2n\n"
    foreach cycle {1 2 3} {
        append deck "meas tran crossing$cycle when v(rc) = clock_mean rise = $cycle td = 1.5n\n"
        append deck "echo \"crossing$cycle = \$&crossing$cycle\"\n"
    }
    append deck "echo \"clock_mean = \$&clock_mean\"\necho \"clock_low = \$&clock_low\"\necho \"clock_high = \$&clock_high\"\n"
    append deck "echo bench done\n.endc\n"
    set log [spice::run $folder skewc "clock line arrival at 8 GHz" $deck]
    set values [spice::values $log {crossing1 crossing2 crossing3 clock_mean clock_low clock_high}]

    # each crossing less the drive's rising midpoint that it carries, the one whose flight comes
    # closest to the data lines' (the two differ by a few ps, the candidates by 125 ps)
    set guess [expr {[tcl::mathop::+ {*}$arrivals] / 4.0}]
    set delays {}
    foreach cycle {1 2 3} {
        set crossing [dict get $values crossing$cycle]
        set flight [expr {$crossing - 105e-12}]
        lappend delays [expr {$flight - $period * round(($flight - $guess) / $period)}]
    }
    set clock [dict create arrival [expr {([tcl::mathop::+ {*}$delays]) / 3.0}] \
        mean [dict get $values clock_mean] \
        amplitude [expr {([dict get $values clock_high] - [dict get $values clock_low]) / 2}]]
    return [list $arrivals $clock]
}

# Straight lines between the measured codes, for all 32 codes
proc lane::interpolate {measured values} {
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        set below [lindex $measured 0]
        set above [lindex $measured end]
        foreach known $measured {
            if {$known <= $code} {
                set below $known
            }
        }
        foreach known [lreverse $measured] {
            if {$known >= $code} {
                set above $known
            }
        }
        set low [dict get $values $below]
        set high [dict get $values $above]
        set share [expr {$above == $below ? 0.0 : double($code - $below) / ($above - $below)}]
        lappend result [expr {$low + $share * ($high - $low)}]
    }
    return $result
}

# Delay per code of one path from a line-like step, as the deskew bench drives it
# The deck carries 1 GOhm from every node to ground, because the switched-off deskew units leave
# nodes held only by leakage and no operating point converges on them otherwise. Against the
# kilohm nodes of a 130 ps delay it changes nothing.
proc lane::path_delays {corner folder name title circuit outputs} {
    variable measured_codes
    set body "[spice::header $corner][spice::cells][deskew::drive]\n$circuit\n.options rshunt=1e9\n"
    append body ".control\nset noaskquit\noptran 1 1 1 0 1n 0\nalter voffset dc=0\n"
    foreach code $measured_codes {
        append body [deskew::delay_lines $corner $code $outputs]
    }
    append body "echo bench done\n.endc"
    set log [spice::run $folder $name $title $body -held refuse]
    set names {}
    foreach code $measured_codes {
        foreach {tag plus minus} $outputs {
            lappend names ${tag}_delay_c$code
        }
    }
    set values [spice::values $log $names]
    set result {}
    foreach {tag plus minus} $outputs {
        set delays {}
        foreach code $measured_codes {
            dict set delays $code [expr {[dict get $values ${tag}_delay_c$code] * 1e-12}]
        }
        dict set result $tag [interpolate $measured_codes $delays]
    }
    return $result
}

# Each bit's pulse peak through the channel, the line buffers at their deskew codes and the decoders,
# less the middle of the launched bit
# A one-bit pulse of each mode leaves the transmitter side as line currents with 10 ps edges, and
# its peak at the decoder output is where a slicer should sample that bit. A step's midpoint is not:
# at the decoder outputs it came 4 to 15 ps early against the lane's own eye centres, most on t2,
# whose channel loss and decoder zero are the largest.
proc lane::pulse_centres {corner folder deskew launch} {
    variable ui
    set hadamard {{1 1 1 1} {1 1 -1 -1} {1 -1 1 -1} {1 -1 -1 1}}
    set settle 1.0e-9
    set spacing 1.0e-9
    set stop [expr {$settle + 4 * $spacing}]
    set body "[spice::header $corner][spice::cells]"
    append body "vtx vddtx 0 {vdd}\nvbuffers vddbuf 0 {vdd}\nvdecoders vdddec 0 {vdd}\nvslicers vddslice 0 {vdd}\n"
    append body [channel_ends vddtx]
    set currents [transmit::currents]
    set clock_mean [expr {([dict get $currents clock_low] + [dict get $currents clock_high]) / 2}]
    append body "Iclock 0 tc [transmit::value $clock_mean]\nvref vddref 0 {vdd}\nXref rc ref vddref 0 rx_ref\n"

    # line currents: I0 plus IU_k*(1 + T*d) for each bit, every bit low but the one pulsed
    foreach line {1 2 3 4} {
        set points ""
        foreach pulse {-1 0 1 2 3} {
            set levels [lmap bit {0 1 2 3} {expr {$bit == $pulse ? 1 : -1}}]
            set value [transmit::value [transmit::line_current $currents $line $levels]]
            if {$pulse < 0} {
                set low $value
                append points "0 $low"
                continue
            }
            set start [expr {$settle + $pulse * $spacing + [lindex $launch [expr {$line - 1}]]}]
            append points [format " %.6g %s %.6g %s %.6g %s %.6g %s" $start $low \
                [expr {$start + 10e-12}] $value [expr {$start + $ui}] $value [expr {$start + $ui + 10e-12}] $low]
        }
        append body "Itx$line 0 t$line pwl($points)\n"
    }

    # line buffers at their codes, decoders with the bundle's wiring and settings, slicer pairs
    foreach line {1 2 3 4} code $deskew {
        set pins [lmap bit {0 1 2 3 4} {expr {($code >> $bit) & 1 ? "vddbuf" : "0"}}]
        append body "Xline$line r$line ref $pins o${line}p o${line}n vddbuf 0 rx_linebuf\n"
    }
    foreach bit {0 1 2 3} row $hadamard settings [spice::decoder_settings] {
        set pins {}
        foreach line {1 2 3 4} sign $row {
            lappend pins {*}[expr {$sign > 0 ? "o${line}p o${line}n" : "o${line}n o${line}p"}]
        }
        append body "Xdec$bit $pins d${bit}p d${bit}n vdddec 0 rx_decoder $settings\n"
        append body [deskew::slicers load$bit d${bit}p d${bit}n vddslice]
    }

    # peak of each bit's own pulse
    append body ".options klu rshunt=1e9\n.control\nset noaskquit\ntran 1p [format %.4g $stop]\n"
    set names {}
    foreach bit {0 1 2 3} {
        set start [expr {$settle + $bit * $spacing}]
        append body "let d$bit = v(d${bit}p)-v(d${bit}n)\n"
        append body "meas tran peak_$bit max_at d$bit from=[format %.4g $start] to=[format %.4g [expr {$start + 0.6e-9}]]\n"
        append body "let centre_$bit = (peak_$bit - [format %.6g [expr {$start + 5e-12 + $ui / 2}]])*1e12\n"
        append body "echo \"centre_$bit = \$&centre_$bit\"\n"
        lappend names centre_$bit
    }
    append body "echo bench done\n.endc"
    set log [spice::run $folder pulses "one-bit pulse of each mode through the channel and the receive chain" $body -held refuse]
    set values [spice::values $log $names]
    return [lmap name $names {expr {[dict get $values $name] * 1e-12}}]
}

# Data path delay per code: rx_linebuf loaded by the four decoders, each with its own bit's settings
# and a slicer pair, to the line buffer's output and to each decoder's
proc lane::data_path {corner folder} {
    set circuit "vbuffer vddbuf 0 {vdd}
vdecoder vdddec 0 {vdd}
Xbuf in ref code0 code1 code2 code3 code4 outp outn vddbuf 0 rx_linebuf
Ridlep outp idle {100k*rscale}
Ridlen outn idle {100k*rscale}
Cidle idle 0 {50f*cscale}
"
    set outputs {buf outp outn}
    foreach bit {0 1 2 3} settings [spice::decoder_settings] {
        set inputs [lrepeat 8 idle]
        set inputs [lreplace $inputs [expr {2 * $bit}] [expr {2 * $bit + 1}] outp outn]
        append circuit "Xdec$bit $inputs d${bit}p d${bit}n vdddec 0 rx_decoder $settings\n"
        append circuit [deskew::slicers load$bit d${bit}p d${bit}n vdddec]
        lappend outputs dec$bit d${bit}p d${bit}n
    }
    return [path_delays $corner $folder data_path "rx_linebuf and the four rx_decoder, delay per code" $circuit $outputs]
}

# Clock path delay per code, from the clock line's crossing of ref to ck rising at the slicers
# The clock line's own 8 GHz tone at its RX level and swing drives rx_clkbuf, which is loaded by
# rx_c2c and its eight slicers as in the lane, because both the load and the tone's swing move
# rx_c2c's and rx_clkbuf's delays by several ps against a step into a slicer pair. The tone's
# mean is the operating point's input.
# rx_c2c's input coupling (50 kOhm, 20 fF) settles for about 1 ns after the tone starts, so the
# first code is timed from 1.2 ns. The codes then follow in the same transient: a code step only
# switches deskew units and leaves the coupling settled, and each code is timed over three cycles
# after three cycles of settling, and the next code steps in once its last ck edge is past.
proc lane::clock_path {corner folder clock} {
    variable clock_codes
    variable clock_first
    variable clock_dwell
    variable clock_wait
    variable period
    set mean [dict get $clock mean]
    set amplitude [dict get $clock amplitude]
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set frequency [expr {1.0 / $period}]
    set body "[spice::header $corner][spice::cells]
vline drive 0 SIN([expr {2 * $mean}] [expr {2 * $amplitude}] $frequency 0 0 0)
rline drive in {70*rscale}
Xterm in vdd 0 term70
vclock clockdrive 0 [expr {2 * $mean}]
rclock clockdrive clk {70*rscale}
Xclockterm clk vdd 0 term70
vref vddref 0 {vdd}
Xref clk ref vddref 0 rx_ref
[code_schedule $clock_codes $vdd $clock_first $clock_dwell $clock_wait]
vdd vdd 0 {vdd}
vclkbuf vddclk 0 {vdd}
Xclk in ref code0 code1 code2 code3 code4 ckp ckn vddclk 0 rx_clkbuf
Xc2c ckp ckn 0 0 0 vddclk ck ckb vddclk 0 rx_c2c
vinput inputp 0 {0.27*vdd + 0.005}
vinputb inputn 0 {0.27*vdd - 0.005}
"
    foreach index {0 1 2 3} {
        foreach side {e o} clock {ck ckb} {
            set name $index$side
            append body "Rp$name inputp p$name {1k*rscale}\nRn$name inputn n$name {1k*rscale}\n"
            append body "Xslice$name p$name n$name $clock tp$name tn$name q$name qb$name vdd 0 rx_slicer\n"
            append body "Xtrim$name 0 0 0 0 0 0 vdd tp$name tn$name vdd 0 rx_trim\n"
        }
    }
    set stop [expr {$clock_first + [llength $clock_codes] * $clock_dwell}]
    append body ".options rshunt=1e9\n.control\nset noaskquit\noptran 1 1 1 0 1n 0\n"
    append body "tran 1p [format %.4g $stop]\nlet din = v(in)-v(ref)\nlet dout = v(ckp)-v(ckn)\n"
    set names {}
    foreach code $clock_codes index [lsearch -all $clock_codes *] {
        set from [format %.4g [expr {$clock_first + $index * $clock_dwell}]]
        set to [format %.4g [expr {$clock_first + ($index + 1) * $clock_dwell}]]
        append body "meas tran ck_low_c$code min v(ck) from=$from to=$to\nmeas tran ck_high_c$code max v(ck) from=$from to=$to\n"
        foreach cycle {1 2 3} {
            set tag c${code}_$cycle
            append body "meas tran tin_$tag when din=0 rise=$cycle td=$from\nmeas tran tout_$tag when dout=0 rise=1 td=tin_$tag\n"
            append body "let buf_$tag = (tout_$tag - tin_$tag)*1e12\necho \"buf_$tag = \$&buf_$tag\"\n"
            append body "if ck_low_c$code < [expr {0.2 * $half}] & ck_high_c$code > [expr {1.8 * $half}]\n"
            append body "meas tran tck_$tag when v(ck)=$half rise=1 td=tout_$tag\n"
            append body "let path_$tag = (tck_$tag - tin_$tag)*1e12\necho \"path_$tag = \$&path_$tag\"\nend\n"
            lappend names buf_$tag
        }
    }
    append body "echo bench done\n.endc"
    set log [spice::run $folder clock_path "rx_clkbuf, rx_c2c and eight rx_slicer on the clock line's tone" $body -held refuse]
    set values [spice::values $log $names]

    # rx_c2c must swing rail to rail at every code, else the path has no slicer clock
    set clocked 1
    foreach code $clock_codes {
        foreach cycle {1 2 3} {
            if {![dict exists $values path_c${code}_$cycle]} {
                set clocked 0
            }
        }
    }
    set buf {}
    set path {}
    foreach code $clock_codes {
        foreach tag [expr {$clocked ? {buf path} : {buf}}] {
            set sum 0.0
            foreach cycle {1 2 3} {
                set sum [expr {$sum + [dict get $values ${tag}_c${code}_$cycle]}]
            }
            dict set $tag $code [expr {$sum / 3.0e12}]
        }
    }
    set result [dict create clkbuf [interpolate $clock_codes $buf]]
    if {$clocked} {
        dict set result path [interpolate $clock_codes $path]
    }
    return $result
}

# Code sources that step through a list of codes in one transient
# Code i holds from first + (i - 1) * dwell - wait on (the first from 0) with 10 ps edges, so it
# has settled for wait before its window at first + i * dwell opens.
proc lane::code_schedule {codes vdd first dwell wait} {
    if {![llength $codes]} {
        error "no codes to schedule"
    }
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "code '$code' is not a 5-bit code"
        }
    }
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        set points ""
        set previous ""
        foreach code $codes index [lsearch -all $codes *] {
            set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
            if {$previous eq ""} {
                append points "0 $level"
            } elseif {$level != $previous} {
                set change [expr {$first + $index * $dwell - $wait}]
                append points [format " %.6g %s %.6g %s" $change $previous [expr {$change + 10e-12}] $level]
            }
            set previous $level
        }
        append text "vcode$bit code$bit 0 PWL($points)\n"
    }
    return $text
}

# Output and ngspice CPU seconds of another bench run at the same corner
# A bench that misses a block budget still prints its figures, so its failures and its exit status
# are reported and its figures read by the caller.
proc lane::block_bench {name title corner args} {
    variable root
    set bench [file join $root benches $name.tcl]
    set status [catch {exec tclsh $bench {*}[spice::words $corner] {*}$args 2>@1} text]
    set seconds 0
    foreach line [split $text \n] {
        if {[string match FAIL:* $line]} {
            puts "lane: $title: $line"
        }
        if {[regexp {^ngspice: \S+ took ([0-9.]+) CPU-s$} $line -> value]} {
            set seconds [expr {$seconds + $value}]
        }
    }
    if {$status} {
        puts "lane: $title exited non-zero"
    }
    return [list $text $seconds]
}

# Trim code and sampling instant from the slicer bench at the same corner
# Only a missing figure stops the lane.
proc lane::slicer {corner} {
    lassign [block_bench slicer "slicer bench" $corner] text seconds
    # a slicer that gets no clock at this corner has no offset or sampling instant
    if {[catch {spice::values $text {offset_mv offset_odd_mv trim_step_mv sample_ps}} values]} {
        puts "lane: the slicer bench gives no offset or sampling instant ($values), so the trims stay at code 64"
        return [dict create trim 64 sample "" cpu $seconds]
    }
    set offset [expr {([dict get $values offset_mv] + [dict get $values offset_odd_mv]) / 2.0}]

    # a higher code lowers the threshold by one step
    set trim [expr {64 + round($offset / [dict get $values trim_step_mv])}]
    return [dict create trim $trim sample [expr {[dict get $values sample_ps] * 1e-12}] cpu $seconds]
}

# Launch delay of each code from the launch delay bench at the same corner, with its CPU seconds
proc lane::launch_delays {corner} {
    variable launch_codes
    lassign [block_bench txdly "launch delay bench" $corner lane] text seconds
    set values [spice::values $text [lmap code $launch_codes {string cat delay_ps_c $code}]]
    set measured {}
    foreach code $launch_codes {
        dict set measured $code [expr {[dict get $values delay_ps_c$code] * 1e-12}]
    }
    return [list [interpolate $launch_codes $measured] $seconds]
}

# Launch codes: every data line reaches the bundle with the latest one, which launches at
# launch_floor, and the clock line launches at the data lines' mean code
proc lane::launch_codes {arrivals delays} {
    variable launch_floor
    if {[llength $arrivals] != 4 || [llength $delays] != 32} {
        error "launch codes need four arrivals and 32 delays, not [llength $arrivals] and [llength $delays]"
    }
    set latest [tcl::mathfunc::max {*}$arrivals]
    set codes {}
    foreach arrival $arrivals {
        set wanted [expr {[lindex $delays $launch_floor] + ($latest - $arrival)}]
        set best 0
        for {set code 0} {$code < 32} {incr code} {
            if {abs([lindex $delays $code] - $wanted) < abs([lindex $delays $best] - $wanted)} {
                set best $code
            }
        }
        lappend codes $best
    }
    lappend codes [expr {round([tcl::mathop::+ {*}$codes] / 4.0)}]
    return $codes
}

# Deskew codes: every line lands with the latest one, which sits floor_code codes above code 0
proc lane::deskew_codes {arrivals buffer} {
    variable floor_code
    set latest [tcl::mathfunc::max {*}$arrivals]
    set base [lindex $buffer $floor_code]
    set codes {}
    foreach arrival $arrivals {
        set wanted [expr {$base + ($latest - $arrival)}]
        set best 0
        for {set code 0} {$code < 32} {incr code} {
            if {abs([lindex $buffer $code] - $wanted) < abs([lindex $buffer $best] - $wanted)} {
                set best $code
            }
        }
        lappend codes $best
    }
    return $codes
}

# Sampling instant less the data eye centre, wrapped into half a UI either side
proc lane::wrap {value} {
    variable ui
    return [expr {$value - $ui * round($value / $ui)}]
}

# Eye centre of each bit at its slicer, less the sampling instant, wrapped into half a UI
# The clock line's edges leave the transmitter at the middle of the data bits, so the sampling instant
# is mid-eye when the clock path (flight, rx_clkbuf, rx_c2c, slicer) equals the bit's pulse centre
# modulo one UI. A common deskew shift moves each bit by its decoder output's delay change.
proc lane::offsets {centres clock_arrival deskew shift data clock centre sample} {
    set instant [expr {$clock_arrival + [lindex $clock $centre] + $sample}]
    return [lmap middle $centres delays $data {
        set moved 0.0
        foreach code $deskew {
            set moved [expr {$moved + [lindex $delays [expr {$code + $shift}]] - [lindex $delays $code]}]
        }
        wrap [expr {$middle + $moved / [llength $deskew] - $instant}]
    }]
}

# Centring code and a common deskew shift that put the sampling instant mid-eye, nearest the bit
# whose eye centre lies furthest from it
# The worst bit is judged, not the mean, because a sampling instant half a UI from every eye
# averages to zero once some bits wrap one way and the others the other way. The clock path moves
# first. Only where its range runs out are all deskew codes moved earlier together, by as little
# as centres the eyes within half a unit of the best reachable, because every unit switched into a
# data line costs bandwidth.
proc lane::centring {centres clock_arrival deskew data clock sample} {
    set unit [expr {([lindex $clock 31] - [lindex $clock 0]) / 31.0}]
    set lowest [tcl::mathfunc::min {*}$deskew]
    set candidates {}
    for {set shift [expr {-$lowest}]} {$shift <= 0} {incr shift} {
        for {set code 0} {$code < 32} {incr code} {
            set offsets [offsets $centres $clock_arrival $deskew $shift $data $clock $code $sample]
            set worst [tcl::mathfunc::max {*}[lmap offset $offsets {expr {abs($offset)}}]]
            lappend candidates [list $code $shift $worst]
        }
    }
    set best [tcl::mathfunc::min {*}[lmap item $candidates {expr {abs([lindex $item 2])}}]]
    set chosen {}
    foreach item $candidates {
        lassign $item code shift error
        if {abs($error) > $best + $unit / 2} {
            continue
        }
        if {$chosen eq "" || abs($shift) < abs([lindex $chosen 1]) ||
            (abs($shift) == abs([lindex $chosen 1]) && abs($error) < abs([lindex $chosen 2]))} {
            set chosen $item
        }
    }
    return $chosen
}

# Figures of one lane run
proc lane::judge {corner folder streams_path launch aperture {extra {}}} {
    variable settle
    return [report figures --waves [file join $folder waves.txt] --stimulus $streams_path \
        --vdd [dict get $corner vdd] --settle-ns [expr {$settle * 1e9}] --launch-ns [expr {$launch * 1e9}] \
        --aperture-ps [expr {$aperture * 1e12}] {*}$extra]
}

proc lane::main {corner folder} {
    variable period
    variable ui
    variable count
    variable settle
    variable measured_codes
    set streams [stimulus $folder $count]
    set streams_path [file join $folder stimulus.txt]
    set ps {x {format %.1f [expr {$x * 1e12}]}}

    # block runs: flight times, delay per code of both paths, slicer offset and sampling instant
    lassign [arrivals $corner $folder] arrivals clock
    set clock_arrival [dict get $clock arrival]
    puts "lane: flight to the RX pads (ps): data lines [lmap a $arrivals {apply $ps $a}] (step), clock line [apply $ps $clock_arrival] (8 GHz, [format %.1f [expr {[dict get $clock mean] * 1e3}]] mV mean, [format %.1f [expr {[dict get $clock amplitude] * 1e3}]] mV amplitude)"
    puts "lane: delay per code of the data and clock paths at codes $measured_codes"
    set paths [data_path $corner $folder]
    set buffer [dict get $paths buf]
    set data [lmap bit {0 1 2 3} {dict get $paths dec$bit}]
    set clock_paths [clock_path $corner $folder $clock]
    set clkbuf [dict get $clock_paths clkbuf]
    set slicer [slicer $corner]
    set sample [dict get $slicer sample]
    puts "lane: rx_linebuf [apply $ps [lindex $buffer 0]] to [apply $ps [lindex $buffer 31]] ps over codes 0 to 31"
    foreach bit {0 1 2 3} delays $data {
        puts "lane: to bit $bit's decoder output [apply $ps [lindex $delays 0]] to [apply $ps [lindex $delays 31]] ps"
    }
    puts "lane: rx_clkbuf [apply $ps [lindex $clkbuf 0]] to [apply $ps [lindex $clkbuf 31]] ps over codes 0 to 31"

    # launch codes from the arrivals at the pads, so that the lines reach the bundle together
    lassign [launch_delays $corner] launch_delays launch_cpu
    set launch [launch_codes $arrivals $launch_delays]
    set launched [lmap code [lrange $launch 0 3] {lindex $launch_delays $code}]
    set arrivals [lmap arrival $arrivals delay $launched {expr {$arrival + $delay}}]
    set clock_arrival [expr {$clock_arrival + [lindex $launch_delays [lindex $launch 4]]}]
    puts "lane: launch codes [lrange $launch 0 3], clock line [lindex $launch 4]: the latest line at code $lane::launch_floor, launch delays [lmap value $launched {apply $ps $value}] ps, arrivals with them [lmap a $arrivals {apply $ps $a}] ps, clock line [apply $ps $clock_arrival] ps"

    # deskew from the arrivals, centring from both paths, trims from the slicer's own offset
    set deskew [deskew_codes $arrivals $buffer]
    puts "lane: deskew codes $deskew: the latest line at code $lane::floor_code, the others later by their lead on it at the rx_linebuf's delay per code"
    if {![dict exists $clock_paths path] || $sample eq ""} {
        set centre 15
        puts "lane: centring code $centre, mid-range, because the clock path gives the slicers no clock at this corner"
    } else {
        set clock_path [dict get $clock_paths path]
        puts "lane: clock path to ck [apply $ps [lindex $clock_path 0]] to [apply $ps [lindex $clock_path 31]] ps over codes 0 to 31, sampling [apply $ps $sample] ps after ck (slicer bench)"
        set centres [pulse_centres $corner $folder $deskew $launched]
        puts "lane: pulse centres at the decoder outputs (ps): [lmap value $centres {apply $ps $value}] for bits 0 to 3"
        lassign [centring $centres $clock_arrival $deskew $data $clock_path $sample] centre shift
        set offsets [offsets $centres $clock_arrival $deskew $shift $data $clock_path $centre $sample]
        set deskew [lmap code $deskew {expr {$code + $shift}}]
        if {$shift == 0} {
            puts "lane: centring code $centre, where the clock path's delay puts the sampling instant on the four bits' mean eye centre"
        } else {
            puts "lane: centring code $centre and every deskew code moved earlier by [expr {-$shift}] to $deskew, because the clock path's range alone leaves the eyes off centre"
        }
        puts "lane: eye centres from the sampling instant by the block runs (ps): [lmap value $offsets {apply $ps $value}] for bits 0 to 3"
    }
    set trim [dict get $slicer trim]
    puts "lane: trim code $trim on every slicer, from the slicer bench's mean offset"
    # the duty trim stays at its middle code, where the clock path bench puts ckb within 2.4 ps of
    # half a period at every corner
    set codes [dict create deskew $deskew centre $centre duty 8 trim [lrepeat 8 $trim] launch $launch]
    set block_cpu [expr {[spice::cpu_seconds] + [dict get $slicer cpu] + $launch_cpu}]
    puts "lane: block runs took [format %.1f $block_cpu] CPU-s"

    # operating point, then the one transient
    set point_cpu [operating_point $corner $folder $streams $codes]
    set stop [expr {$period + $count * $ui}]
    spice::run $folder lane "amamode lane, [dict get $corner name]" [deck $corner $folder $streams $codes $stop] -held refuse
    set log [read [set handle [open [file join $folder lane.log]]]]
    close $handle
    if {![regexp -line {^Transient analysis time = ([0-9.eE+-]+)} $log -> transient]} {
        error "the lane log has no transient analysis time"
    }

    # cost first, so that it stands even when a corner gives no decisions
    set simulated [expr {$stop / $ui}]
    puts "lane: simulated [format %.0f $simulated] bit times per line ($count bits of stimulus), decisions compared from [format %.1f [expr {$settle * 1e9}]] ns"
    spice::figure operating_point_cpu_s $point_cpu "both bundles and the lane"
    spice::figure transient_cpu_s $transient
    spice::figure cpu_s_per_ui [expr {$transient / $simulated}] "ngspice's own transient time over [format %.0f $simulated] UI"
    spice::figure cpu_s [expr {[spice::cpu_seconds] + [dict get $slicer cpu] + $launch_cpu}] "every ngspice run of the lane bench"
    puts "codes: launch $launch deskew $deskew centre $centre duty 8 trim $trim (from the block runs, not yet from the logic)"
    if {$sample eq ""} {
        error "no sampling instant from the slicer bench, so the lane's decisions cannot be read"
    }
    puts [judge $corner $folder $streams_path $period $sample \
        [list --plot [file join $folder eyes.png] --title "decoded eyes at the slicer input, [dict get $corner name] (schematic, lane bench)"]]
}
