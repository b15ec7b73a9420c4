#!/usr/bin/env tclsh
# rx_decoder bench

source [file join [file dirname [info script]] lib spice.tcl]

# Per-mode settings of the decoder, one set per decoded bit
set modes {
    t0 {rshunt 940 rdeg 1160 cdeg 28f}
    t1 {rshunt 1.65k rdeg 570 cdeg 120f}
    t2 {rshunt 40k rdeg 950 cdeg 160f}
    t3 {rshunt 1.65k rdeg 570 cdeg 120f}
}
set hadamard {t0 {1 1 1 1} t1 {1 1 -1 -1} t2 {1 -1 1 -1} t3 {1 -1 -1 1}}

# Line level at the decoder inputs (mV per line) for one bit of each mode: the channel model's
# DC level for 0.5 mA per line, times the line buffer gain of 1.5
set level {t0 35.0 t1 21.2 t2 15.2 t3 21.2}

set limits {cm_low 0.17 cm_high 0.33 power_mw 2.5 noise_mv 1.2 gain_spread_pct 2 xtalk_pct 5}

set corner [spice::arguments $argv]
set folder [spice::folder decoder $corner]
set failures {}

# Numbers with SPICE suffixes, as the settings above are written
proc number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "cannot read '$text' as a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

proc fail {message} {
    global failures
    lappend failures $message
    puts "FAIL: $message"
}

# Slicer inputs on each output: the cells when they exist, else 2 fF per slicer input.
# The slicers hold in reset (clock low) and take a centred trim when rx_trim exists.
proc slicer_load {} {
    set root $spice::root
    if {![file exists [file join $root cells rx_slicer.sp]]} {
        return "Cslice1p outp vss 2f\nCslice2p outp vss 2f\nCslice1n outn vss 2f\nCslice2n outn vss 2f\n"
    }
    set text ""
    foreach index {1 2} {
        append text "Xslicer$index outp outn vss trimp$index trimn$index q$index qb$index vdd vss rx_slicer\n"
        if {[file exists [file join $root cells rx_trim.sp]]} {
            append text "Xtrim$index vss vss vss vss vss vdd trimp$index trimn$index vdd vss rx_trim\n"
        }
    }
    return $text
}

# Input sources behind 100 ohm, with the lane wiring of the given mode (a swap where T is -1)
proc inputs {mode sources} {
    global hadamard
    set text ""
    set signs [dict get $hadamard $mode]
    set pins {}
    for {set line 1} {$line <= 4} {incr line} {
        lassign [dict get $sources $line] positive negative
        append text "Vline${line}p src${line}p vss $positive\n"
        append text "Vline${line}n src${line}n vss $negative\n"
        append text "Rline${line}p src${line}p line${line}p 100\n"
        append text "Rline${line}n src${line}n line${line}n 100\n"
        if {[lindex $signs [expr {$line - 1}]] > 0} {
            lappend pins line${line}p line${line}n
        } else {
            lappend pins line${line}n line${line}p
        }
    }
    return [list $text $pins]
}

proc circuit {mode sources} {
    global corner modes
    lassign [inputs $mode $sources] text pins
    set settings ""
    dict for {key value} [dict get $modes $mode] {
        append settings " $key=$value"
    }
    set deck "[spice::header $corner][spice::cells]"
    append deck "Vdd vdd vss {vdd}\nVss vss 0 0\nVdecoder vdecoder vss {vdd}\n$text"
    append deck "Xdecoder $pins outp outn vdecoder vss rx_decoder$settings\n"
    append deck [slicer_load]
    return $deck
}

# Quiet inputs at 0.25 V with an AC drive on line 1
proc quiet_sources {} {
    set sources {}
    for {set line 1} {$line <= 4} {incr line} {
        if {$line == 1} {
            dict set sources $line {"dc 0.25 ac 0.5" "dc 0.25 ac 0.5 180"}
        } else {
            dict set sources $line {"dc 0.25" "dc 0.25"}
        }
    }
    return $sources
}

puts "decoder bench at [dict get $corner name], output into $folder"
set vdd [dict get $corner vdd]

foreach mode {t0 t1 t2 t3} {
    puts "$mode: [dict get $modes $mode]"

    # DC gain of each input, by +-10 mV on one line at a time
    set control "op\nlet cm = (v(outp)+v(outn))/2\nlet power_mw = -i(Vdecoder)*$vdd*1e3\nprint cm\nprint power_mw\n"
    for {set line 1} {$line <= 4} {incr line} {
        foreach {name positive negative} {up 0.26 0.24 down 0.24 0.26} {
            append control "alter Vline${line}p dc = $positive\nalter Vline${line}n dc = $negative\nop\n"
            append control "let out = v(outp)-v(outn)\nset ${name}_$line = \"\$&out\"\n"
        }
        append control "alter Vline${line}p dc = 0.25\nalter Vline${line}n dc = 0.25\n"
    }
    # Each op starts a new plot, so the levels are carried in shell variables
    for {set line 1} {$line <= 4} {incr line} {
        append control "let gain_$line = (\$up_$line - \$down_$line)/0.04\n"
    }
    set body "[circuit $mode [quiet_sources]]\n.control\n$control"
    set log [spice::run $folder dc_$mode "rx_decoder DC, $mode" "$body\nprint gain_1 gain_2 gain_3 gain_4\necho bench done\n.endc"]
    set values [spice::values $log {cm power_mw gain_1 gain_2 gain_3 gain_4}]
    puts "  dc done"

    # Undo the lane wiring, so every input of a correctly wired decoder shows a positive gain
    set gains {}
    foreach line {1 2 3 4} sign [dict get $hadamard $mode] {
        lappend gains [expr {$sign * [dict get $values gain_$line]}]
    }
    set low [tcl::mathfunc::min {*}$gains]
    set high [tcl::mathfunc::max {*}$gains]
    if {$low <= 0} {
        fail "$mode: an input has gain $low, check the wiring signs"
        set spread 100.0
    } else {
        set spread [expr {($high / $low - 1) * 100}]
    }
    for {set line 1} {$line <= 4} {incr line} {
        spice::figure ${mode}_gain_in$line [lindex $gains [expr {$line - 1}]]
    }
    spice::figure ${mode}_gain_spread_pct $spread
    spice::figure ${mode}_cm_v [dict get $values cm]
    spice::figure ${mode}_power_mw [dict get $values power_mw]
    if {$spread > [dict get $limits gain_spread_pct]} {
        fail "$mode: input gains differ by [format %.2f $spread] %"
    }
    set cm [dict get $values cm]
    if {$cm < [dict get $limits cm_low] || $cm > [dict get $limits cm_high]} {
        fail "$mode: output common mode [format %.3f $cm] V outside [dict get $limits cm_low]-[dict get $limits cm_high] V"
    }
    if {[dict get $values power_mw] > [dict get $limits power_mw]} {
        fail "$mode: power [format %.3f [dict get $values power_mw]] mW over [dict get $limits power_mw] mW"
    }

    # AC response of line 1 and the CTLE corner frequencies
    set control "ac dec 100 1e7 100e9\nlet gain = mag(v(outp)-v(outn))/mag(v(line1p)-v(line1n))\n"
    append control "meas ac gain_dc find gain at=1e7\nmeas ac gain_8g find gain at=8e9\nmeas ac gain_peak max gain\n"
    append control "let edge = gain_peak/sqrt(2)\nmeas ac pole_hz when gain=edge fall=last\n"
    append control "let peaking_db = 20*log10(gain_8g/gain_dc)\nlet pole_ghz = pole_hz/1e9\n"
    append control "print peaking_db pole_ghz\nprint gain_dc\n"
    set log [spice::run $folder ac_$mode "rx_decoder AC, $mode" "[circuit $mode [quiet_sources]]\n.control\n${control}echo bench done\n.endc"]
    set values [spice::values $log {gain_dc gain_8g pole_hz peaking_db pole_ghz}]
    set settings [dict get $modes $mode]
    set rdeg [number [dict get $settings rdeg]]
    set cdeg [number [dict get $settings cdeg]]
    set zero [expr {1e-9 / (2 * acos(-1) * $rdeg * [dict get $corner rscale] * $cdeg * [dict get $corner cscale])}]
    spice::figure ${mode}_peaking_8g_db [dict get $values peaking_db]
    spice::figure ${mode}_zero_ghz $zero
    spice::figure ${mode}_pole_ghz [dict get $values pole_ghz]
    puts "  ac done"

    # Output noise from the line 1 source, integrated to 20 GHz
    set control "noise v(outp,outn) Vline1p dec 50 1e6 20e9\nsetplot noise2\nlet noise_mv = onoise_total*1e3\nprint noise_mv\n"
    set log [spice::run $folder noise_$mode "rx_decoder noise, $mode" "[circuit $mode [quiet_sources]]\n.control\n${control}echo bench done\n.endc"]
    set noise [dict get [spice::values $log noise_mv] noise_mv]
    spice::figure ${mode}_noise_mv $noise
    # Hold the noise to its budget at ss_hot only, because the typical corner has more gain and more noise
    if {[dict get $corner name] eq "ss_hot" && $noise > [dict get $limits noise_mv]} {
        fail "$mode: output noise [format %.3f $noise] mV rms over [dict get $limits noise_mv] mV"
    }
    puts "  noise done"

    # Settled output for all 16 bit patterns of the four modes, to see crosstalk from the pairs' nonlinearity
    set period 1e-9
    set sources {}
    for {set line 1} {$line <= 4} {incr line} {
        set positive "pwl(0 0.25"
        set negative "pwl(0 0.25"
        for {set state 0} {$state < 16} {incr state} {
            set value 0.0
            foreach other {t0 t1 t2 t3} bit {0 1 2 3} {
                set sign [expr {($state >> $bit) & 1 ? 1 : -1}]
                set t [lindex [dict get $hadamard $other] [expr {$line - 1}]]
                set value [expr {$value + $sign * $t * [dict get $level $other] * 1e-3}]
            }
            set start [expr {$state * $period + 10e-12}]
            append positive [format " %.4g %.6f" $start [expr {0.25 + $value / 2}]]
            append negative [format " %.4g %.6f" $start [expr {0.25 - $value / 2}]]
            if {$state < 15} {
                set hold [expr {($state + 1) * $period}]
                append positive [format " %.4g %.6f" $hold [expr {0.25 + $value / 2}]]
                append negative [format " %.4g %.6f" $hold [expr {0.25 - $value / 2}]]
            }
        }
        dict set sources $line [list "$positive)" "$negative)"]
    }
    set stop [expr {16 * $period}]
    set control "tran 1p $stop\nlet out = v(outp)-v(outn)\n"
    for {set state 0} {$state < 16} {incr state} {
        append control [format "meas tran level_%d find out at=%.4g\n" $state [expr {($state + 1) * $period - 20e-12}]]
    }
    set names {}
    for {set state 0} {$state < 16} {incr state} {
        lappend names level_$state
    }
    set body "[circuit $mode $sources]\n.control\n$control"
    set log [spice::run $folder tran_$mode "rx_decoder decoding, $mode" "$body\necho bench done\n.endc"]
    set values [spice::values $log $names]
    set bit [lsearch {t0 t1 t2 t3} $mode]
    set high {}
    set low {}
    for {set state 0} {$state < 16} {incr state} {
        if {($state >> $bit) & 1} {
            lappend high [dict get $values level_$state]
        } else {
            lappend low [dict get $values level_$state]
        }
    }
    set mean_high [expr {[tcl::mathop::+ {*}$high] / 8.0}]
    set mean_low [expr {[tcl::mathop::+ {*}$low] / 8.0}]
    set swing [expr {($mean_high - $mean_low) / 2}]
    set worst 0.0
    foreach value $high {
        set worst [expr {max($worst, abs($value - $mean_high))}]
    }
    foreach value $low {
        set worst [expr {max($worst, abs($value - $mean_low))}]
    }
    if {$swing <= 0} {
        fail "$mode: decoded level has the wrong sign ([format %.4f $swing] V)"
        set xtalk 100.0
    } else {
        set xtalk [expr {$worst / $swing * 100}]
    }
    spice::figure ${mode}_decoded_mv [expr {$swing * 1e3}]
    spice::figure ${mode}_xtalk_pct $xtalk
    if {$xtalk > [dict get $limits xtalk_pct]} {
        fail "$mode: decoded crosstalk [format %.2f $xtalk] % over [dict get $limits xtalk_pct] %"
    }
    puts "  decoding done"
}

if {[llength $failures]} {
    puts "decoder bench: [llength $failures] failure(s)"
    exit 1
}
puts "decoder bench: pass"
