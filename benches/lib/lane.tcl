# Lane deck and training

namespace eval lane {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable ui 62.5e-12
    variable period 125e-12
    variable edge 10e-12
    variable source_ohms 100
    # Hadamard signs, row = line 1..4, column = bit 0..3
    variable hadamard {{1 1 1 1} {1 1 -1 -1} {1 -1 1 -1} {1 -1 -1 1}}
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
    foreach line [split [string trim [read [set handle [open $path]]]] \n] {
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
proc lane::code_nets {value width} {
    set nets {}
    for {set bit 0} {$bit < $width} {incr bit} {
        lappend nets [expr {($value >> $bit) & 1 ? "vdd_rx" : "vss"}]
    }
    return $nets
}

# The whole lane deck
proc lane::deck {corner streams codes stop {optran {}}} {
    variable ui
    variable period
    variable edge
    set vdd [dict get $corner vdd]
    set text [spice::header $corner]
    append text [spice::cells]
    foreach level {tx_bundle rx_bundle} {
        append text ".include \"[file join $lane::root cells levels $level.sp]\"\n"
    }
    append text ".include \"[file join $lane::root channel channel.sp]\"\n\n"

    # supplies of the IP and of the bench
    append text "Vtx vdd_tx 0 {vdd}\nVrx vdd_rx 0 {vdd}\nVss vss 0 0\n\n"

    # clocks: CK_I rises at t = period, CK_Q a quarter period later
    set start $period
    set pulse "PULSE(0 $vdd [expr {$start - $edge / 2}] $edge $edge [expr {$period / 2 - $edge}] $period)"
    set pulseb "PULSE($vdd 0 [expr {$start - $edge / 2}] $edge $edge [expr {$period / 2 - $edge}] $period)"
    set quarter [expr {$period / 4}]
    set pulseq "PULSE(0 $vdd [expr {$start + $quarter - $edge / 2}] $edge $edge [expr {$period / 2 - $edge}] $period)"
    set pulseqb "PULSE($vdd 0 [expr {$start + $quarter - $edge / 2}] $edge $edge [expr {$period / 2 - $edge}] $period)"
    append text [source cki cki $pulse] [source ckib ckib $pulseb] [source ckq ckq $pulseq] [source ckqb ckqb $pulseqb]

    # data pairs: d0 is taken at CK_I rising and changes at falling, d1 the reverse
    set inputs {}
    foreach stream {bit0 bit1 bit2 bit3 train} prefix {b0 b1 b2 b3 t} {
        set values [dict get $streams $stream]
        set even {}
        set odd {}
        foreach {first second} $values {
            lappend even $first
            lappend odd $second
        }
        append text [source ${prefix}d0 ${prefix}d0 [pwl $even $period [expr {$start - $period / 2}] $edge 0 $vdd]]
        append text [source ${prefix}d1 ${prefix}d1 [pwl $odd $period $start $edge 0 $vdd]]
    }

    # aggressors: line-like levels from a 70 ohm source, 70 ohm at the far end
    foreach index {1 2 3 4} {
        set values [dict get $streams aggressor$index]
        append text "Va$index ta${index}_src 0 [pwl $values $ui [expr {$start + ($index - 1) * $ui / 4}] 15e-12 0.122 0.322]\n"
        append text "Rta$index ta${index}_src ta$index 70\nXpa$index ta$index vdd_tx vss pad_esd\n"
        append text "Xra$index ra$index vdd_rx vss term70\nXqa$index ra$index vdd_rx vss pad_esd\n"
    }
    append text "\n"

    # transmitter in data mode, line pads and source terminations
    set selects {}
    foreach line {1 2 3 4} {
        foreach bit {0 1 2 3} {
            lappend selects vss vss
        }
    }
    append text "Xtx b0d0 b0d1 b1d0 b1d1 b2d0 b2d1 b3d0 b3d1 td0 td1 cki ckib ckq ckqb\n+ $selects\n+ t1 t2 t3 t4 tc vdd_tx vss tx_bundle\n"
    foreach line {t1 t2 t3 t4 tc} {
        append text "Xterm_$line $line vdd_tx vss term70\nXpad_$line $line vdd_tx vss pad_esd\n"
    }

    # channel
    append text "Xchannel t1 t2 t3 t4 tc ta1 ta2 ta3 ta4 r1 r2 r3 r4 rc ra1 ra2 ra3 ra4 vss channel\n\n"

    # receiver with its codes tied off
    set nets {}
    foreach line {1 2 3 4} {
        lappend nets {*}[code_nets [lindex [dict get $codes deskew] [expr {$line - 1}]] 5]
    }
    lappend nets {*}[code_nets [dict get $codes centre] 5]
    foreach trim [dict get $codes trim] {
        lappend nets {*}[code_nets $trim 6]
    }
    append text "Xrx r1 r2 r3 r4 rc\n+ $nets\n+ q0e q0o q1e q1o q2e q2o q3e q3o vdd_rx vss rx_bundle\n\n"

    # transient and waveforms
    set vectors {}
    foreach bit {0 1 2 3} {
        lappend vectors "v(xrx.dec${bit}p)" "v(xrx.dec${bit}n)"
    }
    lappend vectors v(xrx.ck) v(xrx.ckb) v(xrx.ref)
    foreach bit {0 1 2 3} {
        lappend vectors v(q${bit}e) v(q${bit}o)
    }
    lappend vectors i(vtx) i(vrx)
    append text ".options method=gear reltol=1e-3 klu\n"

    # an operating point run writes every node as .ic, and the transient starts from it
    if {$stop eq "op"} {
        append text ".control\noptran $optran\nop\nwrnodev operating.ic\necho bench done\n.endc\n"
        return $text
    }
    append text ".include operating.ic\n"
    append text ".control\nsave [join $vectors]\ntran 0.5p [format %.4g $stop] 0 1p uic\n"
    append text "set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
    append text "wrdata waves.txt [join $vectors]\necho bench done\n.endc\n"
    return $text
}

# Operating point of the whole lane, written as .ic lines for the transients
# Newton, gmin and source stepping all fail on the whole lane, and a start from uic alone leaves
# every node at zero, so the operating point comes from a transient with every source held at its
# starting value. It must outlast the TX bias loop, which slews 1 pF at 20 uA and needs about 25 ns
# at tt. That transient can stop on a too small time step, so other steps are tried in turn.
proc lane::operating_point {corner folder streams codes} {
    foreach optran {{0 0 0 5p 60n 0} {0 0 0 2p 60n 0} {0 0 0 10p 80n 0} {0 0 0 1p 60n 0}} {
        set text [deck $corner $streams $codes op $optran]
        set text [string map [list "wrnodev operating.ic" "wrnodev [file join $folder operating.ic]"] $text]
        set started [clock milliseconds]
        if {![catch {spice::run $folder operating "amamode lane operating point, [dict get $corner name]" $text} message]} {
            puts "lane: operating point by a held transient (optran $optran) in [expr {([clock milliseconds] - $started) / 1000}] s"
            return
        }
        puts "lane: operating point with optran $optran failed: $message"
    }
    error "no operating point of the lane was found"
}

# Arrival of a step on each data line at its RX pad, one line driven at a time
proc lane::line_skew {corner folder} {
    set body [spice::header $corner][spice::cells]
    append body ".include \"[file join $lane::root channel channel.sp]\"\n.options klu\nVdd vdd 0 {vdd}\n"
    foreach node {t1 t2 t3 t4 tc ta1 ta2 ta3 ta4 rc ra1 ra2 ra3 ra4} {
        append body "Xterm_$node $node vdd 0 term70\nXpad_$node $node vdd 0 pad_esd\n"
    }
    foreach node {r1 r2 r3 r4} {
        append body "Xpad_$node $node vdd 0 pad_esd\n"
    }
    append body "Xtermnet r1 r2 r3 r4 vdd 0 rx_termnet\n"
    append body "Xchannel t1 t2 t3 t4 tc ta1 ta2 ta3 ta4 r1 r2 r3 r4 rc ra1 ra2 ra3 ra4 0 channel\n"

    # drive one line with a 10 ps current step behind its termination
    set arrivals {}
    foreach line {1 2 3 4} {
        set deck "${body}Istep 0 t$line PWL(0 0 100p 0 110p 2m)\n.control\ntran 0.5p 700p\n"
        append deck "let half = 0.5 * v(r$line)\[length(v(r$line)) - 1\]\n"
        append deck "meas tran arrival when v(r$line) = half rise = 1\n"
        append deck "echo \"arrival = \$&arrival\"\necho bench done\n.endc\n"
        set log [spice::run $folder skew$line "line $line arrival" $deck]
        lappend arrivals [dict get [spice::values $log arrival] arrival]
    }
    return $arrivals
}

# Deskew codes: every line lands with the latest one, around mid-range
proc lane::deskew_codes {arrivals delays} {
    set latest [tcl::mathfunc::max {*}$arrivals]
    set middle [lindex $delays 15]
    # the latest line sits below mid-range by half the spread so every line stays in range
    set earliest [tcl::mathfunc::min {*}$arrivals]
    set base [expr {$middle - ($latest - $earliest) / 2.0}]
    set codes {}
    foreach arrival $arrivals {
        set wanted [expr {$base + ($latest - $arrival)}]
        set best 0
        for {set code 0} {$code < 32} {incr code} {
            if {abs([lindex $delays $code] - $wanted) < abs([lindex $delays $best] - $wanted)} {
                set best $code
            }
        }
        lappend codes $best
    }
    return $codes
}

# Figures of one lane run
proc lane::judge {corner folder streams_path settle launch aperture {extra {}}} {
    return [report figures --waves [file join $folder waves.txt] --stimulus $streams_path \
        --vdd [dict get $corner vdd] --settle-ns [expr {$settle * 1e9}] --launch-ns [expr {$launch * 1e9}] \
        --aperture-ps [expr {$aperture * 1e12}] {*}$extra]
}

# Run the lane deck once
proc lane::simulate {corner folder name streams codes count} {
    variable period
    variable ui
    set stop [expr {$period + $count * $ui}]
    set text [deck $corner $streams $codes $stop]
    set text [string map [list "wrdata waves.txt" "wrdata [file join $folder waves.txt]" \
        ".include operating.ic" ".include \"[file join $folder operating.ic]\""] $text]
    set started [clock milliseconds]
    spice::run $folder $name "amamode lane, [dict get $corner name]" $text
    puts "lane: $name simulated [format %.2f [expr {$stop * 1e9}]] ns in [expr {([clock milliseconds] - $started) / 1000}] s"
}

proc lane::main {corner folder} {
    variable period

    # the reference settles in about 3 ns from the operating point's static clock line
    set settle 4e-9
    set scan 112
    set count 208
    set streams [stimulus $folder $count]
    set streams_path [file join $folder stimulus.txt]

    # deskew from each line's arrival and the line buffer's delay per code
    set arrivals [line_skew $corner $folder]
    puts "lane: arrivals (ps) [lmap a $arrivals {format %.1f [expr {$a * 1e12}]}]"
    set delays [dict get [deskew::linebuf $corner $folder {0 4 8 12 16 20 24 28 31}] delays]
    set deskew [deskew_codes $arrivals $delays]
    set unit [expr {([lindex $delays 31] - [lindex $delays 0]) / 31.0}]
    puts "lane: deskew codes $deskew, unit [format %.2f [expr {$unit * 1e12}]] ps"

    # trims from the slicer's own offset
    lassign [slicer::offset $corner $folder] trim aperture
    set codes [dict create deskew $deskew centre 15 trim [lrepeat 8 $trim]]
    puts "lane: trim code $trim, sampling [format %.1f [expr {$aperture * 1e12}]] ps after ck"

    # eye scan: a short run at mid-range finds the eye centre against the sampling instant
    # The codes only switch capacitors in, so one operating point serves every code.
    operating_point $corner $folder $streams $codes
    simulate $corner $folder scan $streams $codes $scan
    set text [judge $corner $folder $streams_path $settle $period $aperture]
    set shift [expr {[dict get [spice::values $text centre_offset_ps] centre_offset_ps] * 1e-12}]
    puts "lane: eye centre [format %+.1f [expr {$shift * 1e12}]] ps from the sampling instant at mid-range"

    # move the clock half the way later and the data half the way earlier, so both stay in range
    set steps [expr {round($shift / $unit)}]
    set later [expr {$steps / 2}]
    set earlier [expr {$steps - $later}]
    set limit [tcl::mathfunc::min {*}$deskew]
    if {$earlier > $limit} {
        set later [expr {$steps - $limit}]
        set earlier $limit
    }
    set centre [expr {max(0, min(31, 15 + $later))}]
    set deskew [lmap code $deskew {expr {max(0, min(31, $code - $earlier))}}]
    dict set codes centre $centre
    dict set codes deskew $deskew
    puts "lane: centring code $centre, deskew codes $deskew"

    # the whole record with the trained codes
    simulate $corner $folder lane $streams $codes $count
    puts [judge $corner $folder $streams_path $settle $period $aperture \
        [list --plot [file join $folder eyes.png] --title "decoded eyes at the slicer input, [dict get $corner name] (schematic, lane bench)"]]
    puts "codes: deskew $deskew centre $centre trim $trim (found by this script's own sweeps, not by the logic)"
}
