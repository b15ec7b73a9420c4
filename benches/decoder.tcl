#!/usr/bin/env tclsh
# rx_decoder bench

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib receive.tcl]
source [file join $here lib transmit.tcl]

set corner [spice::arguments $argv]
set folder [spice::folder decoder $corner]

set hadamard {t0 {1 1 1 1} t1 {1 1 -1 -1} t2 {1 -1 1 -1} t3 {1 -1 -1 1}}
set modes {t0 t1 t2 t3}

# Cell currents of the transmitter
set currents [transmit::currents]

# Line level, the launch delays that bring the lines into the bundle together past line 3's
# 12 ps of extra length at the TX, and one deskew code for every line of a trained bundle
set mean 0.111
set step 0.010
set peak 0.060
set launch {12e-12 12e-12 0 12e-12}
set codes {4 4 4 4}

# Bit time and the separation of the four test pulses
set ui 62.5e-12
set spacing 1.2e-9
set settle 1.0e-9

# Budgets printed as notes
set budgets {gain_per_input 1.0 cursor_mv 70 noise_mv 1.2 xtalk_pct 5}

proc note {text} {
    puts "note: $text"
}

# Code sources at one deskew code per line
proc code_sources {} {
    global codes corner
    set text ""
    foreach line {1 2 3 4} code $codes {
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
            append text "vcode${line}_$bit code${line}_$bit 0 $level\n"
        }
    }
    return $text
}

# Four line buffers and four decoders with the lane's wiring, each decoder loaded by its slicer pair
proc receiver {} {
    global hadamard modes
    set text "vbuffers vddbuf 0 {vdd}\nvdecoders vdddec 0 {vdd}\nvslicers vddslice 0 {vdd}\n[code_sources]"
    foreach line {1 2 3 4} {
        set pins [lmap bit {0 1 2 3 4} {string cat code${line}_ $bit}]
        append text "Xline$line in$line ref $pins o${line}p o${line}n vddbuf 0 rx_linebuf\n"
    }
    foreach bit {0 1 2 3} mode $modes settings [spice::decoder_settings] {
        set pins {}
        foreach line {1 2 3 4} sign [dict get $hadamard $mode] {
            lappend pins {*}[expr {$sign > 0 ? "o${line}p o${line}n" : "o${line}n o${line}p"}]
        }
        append text "Xdec$bit $pins dec${bit}p dec${bit}n vdddec 0 rx_decoder $settings\n"
        foreach side {a b} {
            append text "Xslice$bit$side dec${bit}p dec${bit}n 0 tp$bit$side tn$bit$side q$bit$side qb$bit$side vddslice 0 rx_slicer\n"
            append text "Xtrim$bit$side 0 0 0 0 0 0 vddslice tp$bit$side tn$bit$side vddslice 0 rx_trim\n"
        }
    }
    return $text
}

# Lines driven as voltages behind their 35 Ohm ends, ref from rx_ref on a quiet clock line
proc line_drive {} {
    global mean
    set text "vref vddref 0 {vdd}\nvclock clockdrive 0 [expr {2 * $mean}]\nrclock clockdrive clk {70*rscale}\n"
    append text "Xclockterm clk vddref 0 term70\nXref clk ref vddref 0 rx_ref\n"
    foreach line {1 2 3 4} {
        set ac [expr {$line == 1 ? " ac 2" : ""}]
        append text "vline$line drive$line 0 dc [expr {2 * $mean}]$ac\nrline$line drive$line in$line {70*rscale}\n"
        append text "Xterm$line in$line vddref 0 term70\nCpad$line in$line 0 {120f*cscale}\n"
    }
    return $text
}

# Step 1: DC gain of every decoder from every line, and the headroom of the decoder tails
proc dc_gains {} {
    global corner folder mean step peak
    set body "[spice::header $corner][spice::cells][line_drive][receiver]\n.control\nset noaskquit\nop\n"
    foreach bit {0 1 2 3} {
        append body "let dec${bit}_cm = (v(dec${bit}p)+v(dec${bit}n))/2\necho \"dec${bit}_cm = \$&dec${bit}_cm\"\n"
        append body "let dec${bit}_tail_vsd = v(vdddec)-v(xdec$bit.s1p)\necho \"dec${bit}_tail_vsd = \$&dec${bit}_tail_vsd\"\n"
    }
    append body "let power_mw = -(i(vbuffers)+i(vdecoders))*v(vdddec)*1e3\necho \"power_mw = \$&power_mw\"\n"
    append body "let decoder_power_mw = -i(vdecoders)*v(vdddec)*1e3\necho \"decoder_power_mw = \$&decoder_power_mw\"\n"
    set names {power_mw decoder_power_mw}
    foreach bit {0 1 2 3} {
        lappend names dec${bit}_cm dec${bit}_tail_vsd
    }
    foreach line {1 2 3 4} {
        foreach {tag sign} {up 1 down -1} {
            append body "alter vline$line dc=[expr {2 * ($mean + $sign * $step)}]\nop\n"
            append body "let b = v(o${line}p)-v(o${line}n)\necho \"buf${line}_$tag = \$&b\"\n"
            lappend names buf${line}_$tag
            foreach bit {0 1 2 3} {
                append body "let d = v(dec${bit}p)-v(dec${bit}n)\necho \"dec${bit}_${line}_$tag = \$&d\"\n"
                lappend names dec${bit}_${line}_$tag
            }
        }
        append body "alter vline$line dc=[expr {2 * $mean}]\n"
    }

    # hold line 1 at its peak, which squeezes pair 1's tail in every decoder
    append body "alter vline1 dc=[expr {2 * ($mean + $peak)}]\nop\n"
    foreach bit {0 1 2 3} {
        append body "let vsd = v(vdddec)-v(xdec$bit.s1p)\necho \"dec${bit}_tail_vsd_peak = \$&vsd\"\n"
        lappend names dec${bit}_tail_vsd_peak
    }
    append body "echo bench done\n.endc"
    set log [spice::run $folder dc "four rx_linebuf and four rx_decoder, DC gains" $body]
    return [spice::values $log $names]
}

# Step 2: response of every decoder to line 1, and its rise at 8 GHz over DC
proc ac_response {} {
    global corner folder
    set body "[spice::header $corner][spice::cells][line_drive][receiver]\n.control\nset noaskquit\n"
    append body "ac dec 20 1e7 4e10\n"
    set names {}
    foreach bit {0 1 2 3} {
        append body "let g$bit = mag((v(dec${bit}p)-v(dec${bit}n))/(v(in1)-v(ref)))\n"
        append body "meas ac low$bit find g$bit at=1e8\nmeas ac nyquist$bit find g$bit at=8e9\n"
        append body "let peaking${bit}_db = 20*log10(nyquist$bit/low$bit)\necho \"peaking${bit}_db = \$&peaking${bit}_db\"\n"
        append body "let edge$bit = low$bit/sqrt(2)\nmeas ac corner$bit when g$bit=edge$bit fall=last\n"
        append body "let bw${bit}_ghz = corner$bit/1e9\necho \"bw${bit}_ghz = \$&bw${bit}_ghz\"\n"
        lappend names peaking${bit}_db bw${bit}_ghz
    }
    append body "echo bench done\n.endc"
    set log [spice::run $folder ac "four rx_linebuf and four rx_decoder, AC from line 1" $body]
    return [spice::values $log $names]
}

# Step 3: output noise of every decoder, line buffers and reference included
# Each noise analysis adds two plots, so bit k's integrated noise is in plot noise<2k+2>.
proc output_noise {} {
    global corner folder
    set body "[spice::header $corner][spice::cells][line_drive][receiver]\n.control\nset noaskquit\n"
    set names {}
    foreach bit {0 1 2 3} {
        append body "noise v(dec${bit}p,dec${bit}n) vline1 dec 20 1e7 2e10\nsetplot noise[expr {2 * $bit + 2}]\n"
        append body "let noise${bit}_mv = onoise_total*1e3\necho \"noise${bit}_mv = \$&noise${bit}_mv\"\n"
        lappend names noise${bit}_mv
    }
    append body "echo bench done\n.endc"
    set log [spice::run $folder noise "output noise of every decoder" $body]
    return [spice::values $log $names]
}

# Transmitter currents of every line for a list of (time, bit, level) changes, with 10 ps edges
# A line carries I0 + sum over bits of IU_k*(1 + T*d), following vdd and 1/rscale as the
# transmitter's I*R-constant bias makes it.
proc tx_currents {events stop} {
    global hadamard modes launch
    set text ""
    foreach line {1 2 3 4} delay $launch {
        set levels {-1 -1 -1 -1}
        set points "0 [line_current $line $levels]"
        foreach {time bit level} $events {
            set before [line_current $line $levels]
            lset levels $bit $level
            set after [line_current $line $levels]
            set time [expr {$time + $delay}]
            append points [format " %.4g %s %.4g %s" $time $before [expr {$time + 10e-12}] $after]
        }
        append text "Itx$line 0 t$line pwl($points)\n"
    }
    return $text
}

# One line's current: I0 plus each bit's own IU*(1 + T*d), from the transmitter's netlists
proc line_current {line levels} {
    global currents
    return [transmit::value [transmit::line_current $currents $line $levels]]
}

# Step 4: one-bit pulses of each mode through the channel, read at every decoder
proc pulses {} {
    global corner folder ui spacing settle modes currents
    set events {}
    set stop [expr {$settle + 4 * $spacing}]
    foreach bit {0 1 2 3} {
        set start [expr {$settle + $bit * $spacing}]
        lappend events $start $bit 1 [expr {$start + $ui}] $bit -1
    }
    set body "[spice::header $corner][spice::cells]\n.include \"[file join $spice::root channel channel.sp]\"\n"
    append body "vtx vddtx 0 {vdd}\n"
    foreach node {t1 t2 t3 t4 tc ta1 ta2 ta3 ta4 rc ra1 ra2 ra3 ra4} {
        append body "Xterm_$node $node vddtx 0 term70\nXpad_$node $node vddtx 0 pad_esd\n"
    }
    foreach node {r1 r2 r3 r4} {
        append body "Xpad_$node $node vddtx 0 pad_esd\n"
    }
    append body "Xtermnet r1 r2 r3 r4 vddtx 0 rx_termnet\n"
    append body "Xchannel t1 t2 t3 t4 tc ta1 ta2 ta3 ta4 r1 r2 r3 r4 rc ra1 ra2 ra3 ra4 0 channel\n"
    set clock_mean [expr {([dict get $currents clock_low] + [dict get $currents clock_high]) / 2}]
    append body "Iclock 0 tc [transmit::value $clock_mean]\n[tx_currents $events $stop]"
    append body "vref vddref 0 {vdd}\nXref rc ref vddref 0 rx_ref\n"
    foreach line {1 2 3 4} {
        append body "Rin$line r$line in$line 1m\n"
    }
    append body "[receiver]\n.options klu\n.control\nset noaskquit\ntran 1p [format %.4g $stop]\n"
    set names {}
    foreach bit {0 1 2 3} {
        append body "let d$bit = v(dec${bit}p)-v(dec${bit}n)\n"
    }
    foreach pulse {0 1 2 3} {
        set start [expr {$settle + $pulse * $spacing}]
        set before [format %.4g [expr {$start - 0.1e-9}]]
        set from [format %.4g $start]
        set to [format %.4g [expr {$start + 0.6e-9}]]
        foreach bit {0 1 2 3} {
            append body "meas tran base_${pulse}_$bit avg d$bit from=[format %.4g [expr {$start - 0.3e-9}]] to=$before\n"
            append body "meas tran high_${pulse}_$bit max d$bit from=$from to=$to\n"
            append body "meas tran low_${pulse}_$bit min d$bit from=$from to=$to\n"
            if {$pulse == $bit} {
                append body "meas tran when_$bit max_at d$bit from=$from to=$to\n"
                append body "let later = when_$bit + $ui\nlet earlier = when_$bit - $ui\n"
                append body "meas tran post_$bit find d$bit at=\$&later\nmeas tran pre_$bit find d$bit at=\$&earlier\n"
                lappend names post_$bit pre_$bit
            }
            foreach name "base_${pulse}_$bit high_${pulse}_$bit low_${pulse}_$bit" {
                lappend names $name
            }
        }
    }
    append body "echo bench done\n.endc"
    set log [spice::run $folder pulses "one-bit pulse of each mode through the channel" $body]
    return [spice::values $log $names]
}

puts "decoder: rx_decoder with four rx_linebuf at [dict get $corner name], codes $codes"
if {[catch {
    set gains [dc_gains]
    puts "decoder: DC gains done"
    set ac [ac_response]
    puts "decoder: AC done"
    set noise [output_noise]
    puts "decoder: noise done"
    set pulse [pulses]
    puts "decoder: pulses done"
} message]} {
    puts stderr "decoder: $message"
    exit 1
}

# Gain per input, undoing the lane wiring, and the whole path from the line
foreach bit {0 1 2 3} mode $modes {
    set per_input [receive::input_gains $gains $bit $mode]
    set from_line {}
    foreach line {1 2 3 4} sign [dict get $hadamard $mode] {
        set output [expr {[dict get $gains dec${bit}_${line}_up] - [dict get $gains dec${bit}_${line}_down]}]
        lappend from_line [expr {$sign * $output / (2 * $step)}]
    }
    set low [tcl::mathfunc::min {*}$per_input]
    set high [tcl::mathfunc::max {*}$per_input]
    spice::figure ${mode}_gain_per_input [expr {[tcl::mathop::+ {*}$per_input] / 4.0}] "decoder alone, mean of the four inputs"
    spice::figure ${mode}_gain_spread_pct [expr {$low > 0 ? 100 * ($high / $low - 1) : 100}]
    spice::figure ${mode}_path_gain [expr {[tcl::mathop::+ {*}$from_line] / 4.0}] "line to decoder output, per line"
    spice::figure ${mode}_peaking_db [dict get $ac peaking${bit}_db] "line 1 to decoder output, 8 GHz over DC"
    spice::figure ${mode}_bw_ghz [dict get $ac bw${bit}_ghz]
    spice::figure ${mode}_output_cm_v [dict get $gains dec${bit}_cm]
    spice::figure ${mode}_tail_vsd_v [dict get $gains dec${bit}_tail_vsd]
    spice::figure ${mode}_tail_vsd_peak_v [dict get $gains dec${bit}_tail_vsd_peak] "line 1 held [format %.0f [expr {$peak * 1e3}]] mV above its mean"
    if {$low <= 0} {
        note "$mode: an input has the wrong sign ([format %.3f $low])"
    }
}
if {[dict get $gains dec2_1_up] - [dict get $gains dec2_1_down] == 0} {
    puts stderr "decoder: bit 2 does not respond to line 1"
    exit 1
}
set t2_gain [expr {([dict get $gains dec2_1_up] - [dict get $gains dec2_1_down]) / ([dict get $gains buf1_up] - [dict get $gains buf1_down])}]
if {$t2_gain < [dict get $budgets gain_per_input]} {
    note "t2 gain per input [format %.3f $t2_gain] is below the [dict get $budgets gain_per_input] budget"
}
spice::figure power_mw [dict get $gains power_mw] "four rx_linebuf and four rx_decoder"
spice::figure decoder_power_mw [dict get $gains decoder_power_mw] "four rx_decoder"
foreach bit {0 1 2 3} mode $modes {
    spice::figure ${mode}_noise_mv [dict get $noise noise${bit}_mv] "decoder output, 10 MHz to 20 GHz"
}
set t2_noise [dict get $noise noise2_mv]
if {[string match ss_hot [dict get $corner name]] && $t2_noise > [dict get $budgets noise_mv]} {
    note "t2 noise [format %.3f $t2_noise] mV rms is above the [dict get $budgets noise_mv] mV budget at ss_hot"
}

# Cursor of each bit from its own pulse, crosstalk from the other modes' pulses
foreach bit {0 1 2 3} mode $modes {
    set figures [receive::pulse_figures $pulse $bit]
    set cursor [dict get $figures cursor]
    spice::figure ${mode}_cursor_mv [expr {$cursor * 1e3}] "half the peak of a one-bit pulse through the channel"
    spice::figure ${mode}_post_mv [expr {[dict get $figures post] * 1e3}] "one bit after the peak"
    spice::figure ${mode}_pre_mv [expr {[dict get $figures pre] * 1e3}] "one bit before the peak"
    spice::figure ${mode}_xtalk_pct [dict get $figures xtalk_pct] "largest other-mode pulse against the cursor, from t[dict get $figures from]"
    spice::figure ${mode}_eye_mv [expr {[dict get $figures eye] * 1e3}] "cursor less |pre|, |post| and the three other modes' peaks"
    if {$cursor * 1e3 < [dict get $budgets cursor_mv]} {
        note "$mode: cursor [format %.1f [expr {$cursor * 1e3}]] mV is below the [dict get $budgets cursor_mv] mV budget"
    }
}
puts "decoder: done at [dict get $corner name]"
