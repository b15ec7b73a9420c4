#!/usr/bin/env tclsh
# Receive-chain offset bench

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib nodeset.tcl]
source [file join $here lib offset.tcl]
source [file join $here lib bundle.tcl]
source [file join $here lib transmit.tcl]

set corner [spice::arguments $argv]
set folder [spice::folder offset $corner]
set root [file dirname $here]
set vdd [dict get $corner vdd]
set half [expr {$vdd / 2.0}]

# Mismatch: Vth sigma of a one-fin device, and the fixed seeds
set sigma 0.015
set seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}

# Quiet lines at the transmitter's held level, the clock line 44 mV around its own mean
# A held line carries I0 and the cells of bits 0 and 2, and the clock line its floor and half its
# cells on average, each from the I.R-constant bias into its 70 Ohm source termination, so each
# source sits at that current's Thevenin level, I * 70 Ohm, whatever rscale is.
set currents [transmit::currents]
set held_current [expr {[dict get $currents i0] + 2 * ([lindex [dict get $currents iu] 0] + [lindex [dict get $currents iu] 2])}]
set clock_current [expr {([dict get $currents clock_low] + [dict get $currents clock_high]) / 2}]
set data_source [expr {$held_current * 70 * $vdd / 0.7}]
set clock_source [expr {$clock_current * 70 * $vdd / 0.7}]
set mean [expr {$data_source * 151.8 / (151.8 + 70)}]
set clock_amplitude 0.044
set period 125e-12

# Hadamard modes by line (t0 to t3)
set modes {{1 1 1 1} {1 1 -1 -1} {1 -1 1 -1} {1 -1 -1 1}}

# Line mode step for the gains (V at the sources)
set gain_step 0.002

# Runs, in clock periods of 125 ps
# Every run starts from held node voltages: the quiet operating point without mismatch for a
# seed's first run, else the end of its previous run, with the trim DACs at their new code. A first
# run lets the seed's mismatch settle for 13 periods before its three decisions, later search
# steps take their three decisions in four periods, and every run ends on a whole period so that
# the clock line's tone goes on at the phase where it stopped.
set first_periods 16
set step_periods 4
# Windows of a measuring run, from its start
# A run from the quiet operating point waits ten periods first, because rx_c2c's input coupling and
# its current-limited gain stages take about 1 ns to bring the slicer clocks to full swing.
set quiet_start 0.125e-9
set quiet_stop 0.375e-9
set ramp_start 0.5e-9
set fresh_lead [expr {10 * $period}]
# Each ramp is a list of slicer-input levels (mV against the quiet level) and the clock periods
# between them. The search's residual sits within one trim step of zero, so the ramp is slow there.
set ramps {
    fine {-12 3 -3 8 3 3 12}
    low {-26 26 0}
}
set max_step 2p
set options "method=trap reltol=1e-3 klu rshunt=1e9"

# Slicers in rx_bundle order: trim bank, decoded bit, clock and output
set slicers {}
foreach bit {0 1 2 3} {
    foreach side {e o} clock {ck ckb} {
        lappend slicers [dict create name $bit$side bit $bit clock $clock output q$bit$side]
    }
}

# Ports of rx_bundle, tied for a quiet receiver with its trim codes on sources
proc bundle_instance {} {
    global root
    set handle [open [file join $root cells levels rx_bundle.sp]]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^\.subckt rx_bundle ((?:.*\n\+.*)*.*)$} $text -> ports]} {
        error "cells/levels/rx_bundle.sp has no .subckt rx_bundle line"
    }
    set nets {}
    foreach port [string map {"\n+" " "} $ports] {
        switch -regexp -- $port {
            {^r[1-4c]$} - {^q[0-3][eo]$} - {^vdd$} - {^vss$} - {^tr[0-7]_\d+$} { lappend nets $port }
            {^dk[1-4]_[0-4]$} - {^cc[0-4]$} - {^dt[0-2]$} { lappend nets vss }
            {^dt3$} { lappend nets vdd }
            default { error "rx_bundle port '$port' has no tie in the offset bench" }
        }
    }
    return "Xrx $nets rx_bundle\n"
}

# Trim code width, from the ports of rx_bundle's first trim bank
proc trim_bits {} {
    global root
    set handle [open [file join $root cells levels rx_bundle.sp]]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    if {![regexp -line {^\.subckt rx_bundle (.*)$} $text -> ports]} {
        error "cells/levels/rx_bundle.sp has no .subckt rx_bundle line"
    }
    set bits [llength [lsearch -all -regexp $ports {^tr0_\d+$}]]
    if {$bits < 4} {
        error "rx_bundle has $bits trim code ports on its first slicer"
    }
    return $bits
}


# Models, cells and receiver, for one seed (0 is without mismatch)
proc circuit {seed} {
    global corner folder root
    if {$seed == 0} {
        set text "[spice::header $corner][spice::cells]"
    } else {
        set header [spice::header [dict merge $corner {own 1}]]
        if {[string first ".option seed=1\n" $header] < 0} {
            error "the bench header has no .option seed line to replace"
        }
        set text [string map [list ".option seed=1\n" ".option seed=$seed\n"] $header]
        append text ".include \"[file join $folder mismatch_cells.sp]\"\n"
    }
    append text ".include \"[file join $root cells levels rx_bundle.sp]\"\n"
    append text "vsupply vdd 0 {vdd}\nvground vss 0 0\n"
    append text [bundle_instance]
    return $text
}

# Trim code sources of all eight slicers
proc code_sources {codes} {
    global vdd
    set text ""
    foreach code $codes slicer {0 1 2 3 4 5 6 7} {
        for {set bit 0} {$bit < $offset::bits} {incr bit} {
            append text "vtr${slicer}_$bit tr${slicer}_$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]\n"
        }
    }
    return $text
}

# Clock line: 8 GHz tone from a 70 Ohm source, starting at its crest
# A run from the quiet operating point starts the tone behind a 2 ps step from the mean, so that the
# reference's filter takes no net charge from the first cycle; a continued run starts at the crest.
proc clock_source {fresh} {
    global clock_source clock_amplitude
    set amplitude [expr {2 * $clock_amplitude}]
    set text "vclock clock_wave 0 sin($clock_source $amplitude 8g 0 0 90)\n"
    if {$fresh} {
        append text "vclockstart clock_wave clock_src pulse($amplitude 0 0 2p 2p 1 2)\n"
    } else {
        append text "vclockstart clock_wave clock_src 0\n"
    }
    append text "rclock clock_src rc {70*rscale}\n"
    return $text
}

# Data line sources: quiet, or quiet then a ramp of every mode scaled to each bit's gain
proc line_sources {{ramp {}} {gains {}} {lead 0}} {
    global data_source modes quiet_stop ramp_start period
    set text ""
    for {set line 0} {$line < 4} {incr line} {
        set name [expr {$line + 1}]
        if {$ramp eq ""} {
            append text "vline$name line${name}_src 0 $data_source\n"
        } else {
            set weight 0.0
            foreach mode $modes gain $gains {
                set weight [expr {$weight + [lindex $mode $line] / $gain}]
            }
            set points [list 0 $data_source [expr {$lead + $quiet_stop}] $data_source]
            set time [expr {$lead + $ramp_start}]
            lappend points $time [expr {$data_source + $weight * [lindex $ramp 0]}]
            foreach {cycles level} [lrange $ramp 1 end] {
                set time [expr {$time + $cycles * $period}]
                lappend points $time [expr {$data_source + $weight * $level}]
            }
            append text "vline$name line${name}_src 0 pwl([join [lmap value $points {format %.6g $value}]])\n"
        }
        append text "rline$name line${name}_src r$name {70*rscale}\n"
    }
    return $text
}

# End of a ramp in seconds
proc ramp_stop {ramp lead} {
    global ramp_start period
    set cycles 0
    foreach {count level} [lrange $ramp 1 end] {
        incr cycles $count
    }
    return [expr {$lead + $ramp_start + ($cycles + 1) * $period}]
}

# Waveforms that the decisions are read from
proc wave_lines {path} {
    set text ""
    set names {ck ckb ref rc}
    append text "let ck = v(xrx.ck)\nlet ckb = v(xrx.ckb)\nlet ref = v(xrx.ref)\nlet rc = v(rc)\n"
    foreach bit {0 1 2 3} {
        append text "let d$bit = v(xrx.dec${bit}p) - v(xrx.dec${bit}n)\n"
        lappend names d$bit
        foreach side {e o} {
            append text "let q$bit$side = v(q$bit$side)\n"
            lappend names q$bit$side
        }
    }
    append text "set wr_singlescale\nset wr_vecnames\noption numdgt=7\nwrdata $path [join $names]\n"
    return [list $text $names]
}

# Node voltages of the eight trim DACs at their codes, as rx_bundle connects them
# The DACs drive only the slicers' trim gates, so their DC levels do not depend on the rest of the
# receiver and a small operating point gives them for the held start of the next run.
proc trim_levels {name codes} {
    global root folder
    set handle [open [file join $root cells levels rx_bundle.sp]]
    set lines [regexp -all -inline -line {^X\S+ .* rx_trim\s*$} [read $handle]]
    close $handle
    if {[llength $lines] != 8} {
        error "rx_bundle has [llength $lines] rx_trim instances, not 8"
    }
    set nets {}
    foreach slicer {0 1 2 3 4 5 6 7} {
        for {set bit 0} {$bit < $offset::bits} {incr bit} {
            lappend nets tr${slicer}_$bit
        }
    }
    set body "[spice::header $::corner][spice::cells].subckt trimbank [join $nets] vdd vss\n[join $lines \n]\n.ends trimbank\n"
    append body "vsupply vdd 0 {vdd}\nvground vss 0 0\n[code_sources $codes]Xrx [join $nets] vdd vss trimbank\n"
    append body ".control\nop\nwrnodev [file join $folder $name.ic]\necho bench done\n.endc\n"
    spice::run $folder $name "trim DACs at codes $codes" $body
    set values {}
    dict for {node value} [spice::read_solution [file join $folder $name.ic]] {
        if {[string match xrx.* $node]} {
            dict set values $node $value
        }
    }
    return $values
}

# Held start of a run: a solution file with the trim DACs of the run's codes
proc start_state {path trims} {
    set values {}
    dict for {node value} [spice::read_solution $path] {
        if {![regexp {_src$|^clock_wave$} $node]} {
            dict set values $node $value
        }
    }
    return [dict merge $values $trims]
}

# One transient of the receiver from a held start, returning its waveforms
# The run's end state is written to NAME.end.ic for the next run.
proc transient {name title seed codes stop start fresh {ramp {}} {gains {}} {lead 0}} {
    global folder options max_step
    set waves [file join $folder $name.txt]
    lassign [wave_lines $waves] lines names
    set body "[circuit $seed][code_sources $codes][clock_source $fresh][line_sources $ramp $gains $lead]"
    append body [spice::initial_conditions [start_state $start [trim_levels ${name}_trim $codes]]] \n
    append body ".options $options\n.control\nset noaskquit\ntran $max_step [format %.4g $stop] 0 $max_step\n$lines"
    append body "wrnodev [file join $folder $name.end.ic]\necho bench done\n.endc\n"
    spice::run $folder $name $title $body
    set data [offset::read_waves $waves $names]
    file delete $waves
    return $data
}

# Decisions of every slicer after the first sampling edge, within a window
proc slicer_decisions {waves start stop} {
    global slicers half period
    set result {}
    foreach slicer $slicers {
        set list {}
        foreach row [offset::decisions $waves [dict get $slicer clock] [dict get $slicer output] d[dict get $slicer bit] $half [expr {$period / 2}]] {
            lassign $row edge decision input
            if {$edge >= $start && $edge <= $stop} {
                lappend list [list $decision $input]
            }
        }
        dict set result [dict get $slicer name] $list
    }
    return $result
}

# Offset of every slicer at its codes: quiet input less the input where its decisions change
proc offsets {name title seed codes start fresh ramp gains} {
    global quiet_start quiet_stop ramp_start fresh_lead
    set lead [expr {$fresh ? $fresh_lead : 0}]
    set stop [ramp_stop $ramp $lead]
    set waves [transient $name $title $seed $codes $stop $start $fresh $ramp $gains $lead]
    set quiet_from [expr {$lead + $quiet_start}]
    set quiet_to [expr {$lead + $quiet_stop}]
    set quiet [slicer_decisions $waves $quiet_from $quiet_to]
    set swept [slicer_decisions $waves [expr {$lead + $ramp_start}] $stop]
    set result {}
    dict for {slicer rows} $quiet {
        if {[llength $rows] < 2} {
            error "$name: slicer $slicer took [llength $rows] decisions in the quiet window"
        }
        set level [expr {[tcl::mathop::+ {*}[lmap row $rows {lindex $row 1}]] / double([llength $rows])}]
        set rows [dict get $swept $slicer]
        set inputs [lmap row $rows {lindex $row 1}]
        set decisions [lmap row $rows {lindex $row 0}]
        if {[llength $rows] && [lsort -unique $decisions] in {0 1}} {
            # the threshold lies beyond the ramp, so the offset is known only as a bound
            set edge [expr {$decisions eq [lrepeat [llength $rows] 1] ? [tcl::mathfunc::min {*}$inputs] : [tcl::mathfunc::max {*}$inputs]}]
            dict set result $slicer [dict create quiet $level trip $edge offset [expr {$level - $edge}] bound 1]
            continue
        }
        if {[catch {offset::trip $inputs $decisions} trip]} {
            error "$name: slicer $slicer: $trip"
        }
        dict set result $slicer [dict create quiet $level trip $trip offset [expr {$level - $trip}] bound 0]
    }
    set times [dict get $waves time]
    set reference {}
    foreach signal {ref rc} {
        lappend reference [offset::average $times [dict get $waves $signal] $quiet_from $quiet_to]
    }
    dict set result reference_error [expr {[lindex $reference 0] - [lindex $reference 1]}]
    return $result
}

# Majority of the last three decisions of every slicer at its codes, TX quiet
proc search_step {name title seed codes start fresh periods} {
    global period
    set stop [expr {$periods * $period}]
    set waves [transient $name $title $seed $codes $stop $start $fresh]
    set result {}
    dict for {slicer rows} [slicer_decisions $waves 0 $stop] {
        set decisions [lrange [lmap row $rows {lindex $row 0}] end-2 end]
        if {[llength $decisions] < 3} {
            error "$name: slicer $slicer took [llength $decisions] decisions"
        }
        lappend result [offset::majority $decisions]
    }
    return $result
}

# Quiet levels of the pads and of every receiver node, as nodesets
# The pads see only the terminations and gates at DC, so their levels come from the sources and
# the passive network alone, and the receiver's blocks then find their own points from them.
proc quiet_nodesets {sources codes} {
    global folder root corner vdd
    set body "[spice::header $corner][spice::cells]vsupply vdd 0 {vdd}\n$sources"
    foreach line {r1 r2 r3 r4 rc} {
        append body "Xpad_$line $line vdd 0 pad_esd\n"
    }
    append body "Xtermnet r1 r2 r3 r4 vdd 0 rx_termnet\nXtermc rc vdd 0 term70\n"
    append body ".control\nop\nwrnodev [file join $folder pads.ic]\necho bench done\n.endc\n"
    spice::run $folder pads "quiet pad levels" $body -held refuse
    set solution [spice::read_solution [file join $folder pads.ic]]
    set known [dict create vdd $vdd vss 0.0]
    foreach line {r1 r2 r3 r4 rc} {
        dict set known $line [dict get $solution $line]
    }
    set instance [string map {"\n+" " "} [bundle_instance]]
    set nets [lrange $instance 1 end-1]
    foreach code $codes slicer {0 1 2 3 4 5 6 7} {
        for {set bit 0} {$bit < $offset::bits} {incr bit} {
            dict set known tr${slicer}_$bit [expr {($code >> $bit) & 1 ? $vdd : 0.0}]
        }
    }
    return [bundle::nodesets $corner $folder quiet_blocks [file join $root cells levels rx_bundle.sp] \
        rx_bundle xrx $nets $known]
}

# Decoder gains of the four bits to their own mode, from operating points
proc gains {} {
    global folder modes gain_step data_source
    set codes [lrepeat 8 $offset::middle]
    set sources "vclock rc_src 0 $::clock_source\nrclock rc_src rc {70*rscale}\n[line_sources]"
    set circuit "[circuit 0][code_sources $codes]$sources.options $::options\n"

    # quiet point first, by Newton from the blocks' own points
    set nodesets [spice::nodesets [quiet_nodesets $sources $codes]]
    set point [spice::operating_point $folder quiet "receiver quiet operating point" "$circuit$nodesets\n" -shunt 1e9]
    puts "offset: quiet operating point by [dict get $point method] in [format %.1f [dict get $point cpu]] CPU-s"

    set body "$circuit[spice::read_nodesets [dict get $point path]]\n"
    append body ".control\nset noaskquit\nop\nwrnodev [file join $folder nominal.ic]\n"
    set outputs {}
    foreach bit {0 1 2 3} {
        lappend outputs "v(xrx.dec${bit}p)-v(xrx.dec${bit}n)"
    }
    append body "print [join $outputs] v(xrx.ref) v(rc)\n"
    foreach mode $modes index {0 1 2 3} {
        foreach sign $mode line {1 2 3 4} {
            append body "alter vline$line dc=[expr {$data_source + $sign * $gain_step}]\n"
        }
        append body "op\necho mode $index\nprint [join $outputs]\n"
    }
    append body "echo bench done\n.endc\n"
    file delete [file join $folder nominal.ic]
    set log [spice::run $folder gains "receiver operating points, one mode at a time" $body]
    set blocks [split [regsub -all {(?n)^mode (\d)$} $log "\x01\\1"] \x01]
    set quiet {}
    foreach bit {0 1 2 3} {
        if {![regexp "(?n)^v\\(xrx.dec${bit}p\\)-v\\(xrx.dec${bit}n\\) = (\\S+)" [lindex $blocks 0] -> value]} {
            error "no quiet output of bit $bit in the operating points"
        }
        lappend quiet $value
    }
    if {![regexp {(?n)^v\(xrx.ref\) = (\S+)} [lindex $blocks 0] -> ref] || ![regexp {(?n)^v\(rc\) = (\S+)} [lindex $blocks 0] -> clock]} {
        error "no reference or clock line level in the operating points"
    }
    set gains {}
    foreach bit {0 1 2 3} {
        set block [lindex $blocks [expr {$bit + 1}]]
        if {![regexp "^$bit\n" $block] || ![regexp "(?n)^v\\(xrx.dec${bit}p\\)-v\\(xrx.dec${bit}n\\) = (\\S+)" $block -> value]} {
            error "no output of bit $bit with its own mode"
        }
        set gain [expr {($value - [lindex $quiet $bit]) / $gain_step * 1e3}]
        if {abs($gain) < 1.0} {
            error "bit $bit moves only [format %.3g $gain] mV at its slicer for 1 V of its mode"
        }
        lappend gains $gain
    }
    return [dict create gains $gains quiet $quiet reference_error [expr {$ref - $clock}]]
}

# Trim width of the receiver, and the code that probes the trim step
set offset::bits [trim_bits]
set offset::middle [expr {1 << ($offset::bits - 1)}]
set probe_code [expr {$offset::middle + 8}]

# Cells with mismatch on every device, drawn by each seed's header
set handle [open [file join $folder mismatch_cells.sp] w]
puts $handle [offset::mismatch [offset::cell_text $root] $sigma]
close $handle

puts "offset: receive path of one bundle at [dict get $corner name], TX quiet, lines at [format %.0f [expr {$mean * 1e3}]] mV, clock line [format %.0f [expr {$clock_amplitude * 1e3}]] mV at 8 GHz"
if {[catch {
    # Gains and the quiet operating point
    set point [gains]
    set gains [dict get $point gains]
    puts "offset: gain of each bit from its mode at the sources, mV per V: [lmap gain $gains {format %.1f $gain}]"

    # Offsets without mismatch at the middle code, and the trim step from a second code
    set quiet [file join $folder nominal.ic]
    set nominal [offsets nominal "receive path at code $offset::middle, no mismatch" 0 [lrepeat 8 $offset::middle] $quiet 1 [dict get $ramps fine] $gains]
    set probe [offsets probe "receive path at code $probe_code, no mismatch" 0 [lrepeat 8 $probe_code] $quiet 1 [dict get $ramps low] $gains]
    # A reference error acts as every line moving the other way, and a t0 source step reaches the
    # lines through 151.8 Ohm against the 70 Ohm source.
    set error [dict get $nominal reference_error]
    set share [expr {-[lindex $gains 0] * (151.8 + 70) / 151.8 * $error}]
    puts "offset: without mismatch, reference [format %+.3f [expr {$error * 1e3}]] mV against the clock line's mean, [format %+.3f $share] mV at bit 0's slicers"
    spice::figure reference_error_mv [expr {$error * 1e3}] "no mismatch, over two clock periods"
    spice::figure bit0_reference_mv $share "the reference error at bit 0's slicer input"
    puts [format "%-8s %10s %12s %12s %10s" slicer "quiet mV" "trip mV" "offset mV" "step mV"]
    set steps {}
    foreach slicer $slicers {
        set name [dict get $slicer name]
        if {[dict get $nominal $name bound] || [dict get $probe $name bound]} {
            error "slicer $name: its threshold lies beyond the ramp without mismatch"
        }
        set step [expr {([dict get $nominal $name trip] - [dict get $probe $name trip]) / ($probe_code - $offset::middle) * 1e3}]
        if {$step <= 0} {
            error "slicer $name: a higher trim code does not lower its threshold (step [format %.3f $step] mV)"
        }
        dict set steps $name $step
        puts [format "%-8s %10.3f %12.3f %12.3f %10.3f" $name [expr {[dict get $nominal $name quiet] * 1e3}] \
            [expr {[dict get $nominal $name trip] * 1e3}] [expr {[dict get $nominal $name offset] * 1e3}] $step]
        spice::figure nominal_${name}_mv [expr {[dict get $nominal $name offset] * 1e3}] "no mismatch, code $offset::middle"
    }

    # Seeds: search every slicer's code from its decisions, then measure what is left
    set residuals {}
    set untrimmed {}
    set bounds 0
    foreach seed $seeds {
        set codes [lrepeat 8 0]
        set start $quiet
        set fresh 1
        set periods $first_periods
        for {set bit [expr {$offset::bits - 1}]} {$bit >= 0} {incr bit -1} {
            set name seed${seed}_bit$bit
            set trials [lmap code $codes {offset::trial $code $bit}]
            set decisions [search_step $name "receive path, seed $seed, trim bit $bit" $seed $trials $start $fresh $periods]
            set codes [lmap code $codes decision $decisions {offset::settle $code $bit $decision}]
            set start [file join $folder $name.end.ic]
            set fresh 0
            set periods $step_periods
        }
        set result [offsets seed$seed "receive path, seed $seed, trimmed" $seed $codes $start 0 [dict get $ramps fine] $gains]
        set line "offset: seed $seed codes $codes residual mV"
        foreach slicer $slicers code $codes {
            set name [dict get $slicer name]
            set residual [expr {[dict get $result $name offset] * 1e3}]
            dict lappend residuals $name $residual
            dict lappend untrimmed $name [expr {$residual - ($code - $offset::middle) * [dict get $steps $name]}]
            if {[dict get $result $name bound]} {
                append line [format " %s%.1f" [expr {$residual > 0 ? ">+" : "<"}] $residual]
                incr bounds
                spice::fail "seed $seed slicer $name: residual at least [format %.1f [expr {abs($residual)}]] mV, beyond the measuring ramp"
            } else {
                append line [format " %+.2f" $residual]
            }
            if {[offset::at_end $code]} {
                spice::fail "seed $seed slicer $name: the search ended at code $code, so the trim cannot reach its offset"
            }
        }
        puts $line
    }
} message]} {
    puts stderr "offset: $message"
    exit 1
}

# Figures over every slicer and seed
set worst 0.0
foreach slicer $slicers {
    set name [dict get $slicer name]
    foreach residual [dict get $residuals $name] {
        set worst [expr {max($worst, abs($residual))}]
    }
}
set note "largest residual at a slicer input after trim, [llength $seeds] seeds, 8 slicers"
if {$bounds} {
    append note ", at least: $bounds residuals lie beyond the measuring ramp"
}
spice::figure residual_mv $worst $note
spice::figure seeds [llength $seeds]
puts [format "%-8s %12s %12s %12s %8s" slicer "sigma mV" "range mV" "5 sigma mV" covered]
foreach slicer $slicers {
    set name [dict get $slicer name]
    set deviation [offset::deviation [dict get $untrimmed $name]]
    set range [expr {($offset::middle - 1) * [dict get $steps $name]}]
    set covered [expr {$range >= 5 * $deviation ? "yes" : "no"}]
    puts [format "%-8s %12.2f %12.2f %12.2f %8s" $name $deviation $range [expr {5 * $deviation}] $covered]
    spice::figure sigma_${name}_mv $deviation "untrimmed offset sigma over the seeds, from each code, residual and the trim step[expr {$bounds ? {, low where a residual is a bound} : {}}]"
}
spice::figure cpu_s [spice::cpu_seconds] "ngspice CPU seconds of the whole bench"

spice::finish offset $corner
