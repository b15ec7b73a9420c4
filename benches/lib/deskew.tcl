# Line buffer and clock buffer delay per code

namespace eval deskew {
    # line step around the 111 mV mean (V) and the time of its midpoint
    variable mean 0.111
    variable swing 0.030
    variable start 20e-12
    variable window 130p
    variable probes {0 4 15 31}
    # codes a trained line uses: the latest line at lane::floor_code, the earliest some 12 ps later
    variable trained {4 15}
}

# Code inputs driven as CMOS levels
proc deskew::code_sources {} {
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vcode$bit code$bit 0 0\n"
    }
    return $text
}

# Control lines that set a bus of code sources (vcode0 to vcode4 unless named) to one code
proc deskew::set_code {corner code {prefix code} {width 5}} {
    set text ""
    for {set bit 0} {$bit < $width} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? [dict get $corner vdd] : 0}]
        append text "alter v$prefix$bit dc=$level\n"
    }
    return $text
}

# Data-like step through a terminated 70 Ohm line end, ref from rx_ref on a quiet clock line
proc deskew::drive {} {
    variable mean
    variable swing
    variable start
    set low [expr {2 * ($mean - $swing)}]
    set high [expr {2 * ($mean + $swing)}]
    return "
vline drive offset pulse($low $high [expr {$start - 5e-12}] 10p 10p 1n 2n) ac 2
voffset offset 0 0
rline drive in {70*rscale}
Xterm in vdd 0 term70
vclock clockdrive 0 [expr {2 * $mean}]
rclock clockdrive clk {70*rscale}
Xclockterm clk vdd 0 term70
vref vddref 0 {vdd}
Xref clk ref vddref 0 rx_ref
[code_sources]"
}

# Two slicers with their trims at code 64 on a decoder output, clock held low
# Only the measured decoder carries them, because the other three decoders' outputs do not reach
# the line buffer.
proc deskew::slicers {name plus minus supply} {
    set text ""
    foreach side {a b} {
        append text "X${name}s$side $plus $minus 0 ${name}t${side}p ${name}t${side}n ${name}q$side ${name}qb$side $supply 0 rx_slicer\n"
        append text "X${name}t$side 0 0 0 0 0 0 $supply ${name}t${side}p ${name}t${side}n $supply 0 rx_trim\n"
    }
    return $text
}

# Operating points at -60, -10, +10 and +60 mV of line against ref, then back to the balanced input
proc deskew::dc_points {} {
    variable swing
    set text ""
    foreach {tag offset} {m60 -0.06 m10 -0.01 p10 0.01 p60 0.06} {
        append text "alter voffset dc=[expr {2 * ($swing + $offset)}]\nop\n"
        append text "let out_$tag = v(outp)-v(outn)\nlet in_$tag = v(in)-v(ref)\n"
        append text "echo \"out_$tag = \$&out_$tag\"\necho \"in_$tag = \$&in_$tag\"\n"
        if {$tag eq "p60"} {
            append text [headroom _peak]
        }
    }
    return "${text}alter voffset dc=[expr {2 * $swing}]\n"
}

# Vsd of the stage 1 tail and pair and of a decoder tail, on the side that the line's rise squeezes
proc deskew::headroom {suffix} {
    set text ""
    foreach {name expression} {
        tail_vsd {v(vddbuf)-v(xbuf.s1p)}
        pair_vsd {v(xbuf.s1p)-v(xbuf.x1p)}
        decoder_tail_vsd {v(vdddec)-v(xdec1.s1p)}
        decoder_pair_vsd {v(xdec1.s1p)-v(d1n)}
        line_v {v(in)}
    } {
        append text "let $name$suffix = $expression\necho \"$name$suffix = \$&$name$suffix\"\n"
    }
    return $text
}

# Delay measurement of one code into the transient plot
proc deskew::delay_lines {corner code outputs} {
    variable window
    set text "[set_code $corner $code]tran 1p $window\nlet din = v(in)-v(ref)\nmeas tran tin_c$code when din=0 rise=1\n"
    foreach {tag plus minus} $outputs {
        append text "let d$tag = v($plus)-v($minus)\n"
        append text "meas tran t${tag}_c$code when d$tag=0 rise=1\n"
        append text "let ${tag}_delay_c$code = (t${tag}_c$code - tin_c$code)*1e12\n"
        append text "echo \"${tag}_delay_c$code = \$&${tag}_delay_c$code\"\n"
    }
    return $text
}

# rx_linebuf loaded by four decoders: delay at every code, gain, bandwidth and power
# Given a list of codes it measures the delay at those alone and interpolates the rest.
proc deskew::linebuf {corner folder {measured {}}} {
    variable swing
    variable probes
    set full [expr {[llength $measured] == 0}]
    if {$full} {
        for {set code 0} {$code < 32} {incr code} {
            lappend measured $code
        }
    }
    puts "deskew: rx_linebuf at [dict get $corner name], codes [expr {$full ? "0..31" : $measured}]"
    set body "[spice::header $corner][spice::cells][drive]
vbuffer vddbuf 0 {vdd}
vdecoder vdddec 0 {vdd}
Xbuf in ref code0 code1 code2 code3 code4 outp outn vddbuf 0 rx_linebuf
Ridlep outp idle {100k*rscale}
Ridlen outn idle {100k*rscale}
Cidle idle 0 {50f*cscale}
Xdec1 outp outn idle idle idle idle idle idle d1p d1n vdddec 0 rx_decoder
Xdec2 idle idle outp outn idle idle idle idle d2p d2n vdddec 0 rx_decoder
Xdec3 idle idle idle idle outp outn idle idle d3p d3n vdddec 0 rx_decoder
Xdec4 idle idle idle idle idle idle outp outn d4p d4n vdddec 0 rx_decoder
[slicers load1 d1p d1n vdddec]
.control
set noaskquit
alter voffset dc=[expr {2 * $swing}]
op
let output_cm = (v(outp)+v(outn))/2
let power_mw = -i(vbuffer)*v(vddbuf)*1e3
let ref_v = v(ref)
echo \"output_cm = \$&output_cm\"
echo \"power_mw = \$&power_mw\"
echo \"ref_v = \$&ref_v\"
[headroom {}]"
    if {$full} {
        append body [dc_points]
    }
    foreach code [expr {$full ? $probes : {}}] {
        append body "[set_code $corner $code]ac dec 20 1e8 1e11\n"
        append body "let gdiff = db((v(outp)-v(outn))/(v(in)-v(ref)))\n"
        append body "meas ac gain_c$code find gdiff at=1e8\nlet glow = gain_c$code - 3\n"
        append body "meas ac bw_c$code when gdiff=glow fall=1\n"
        append body "let bw_ghz_c$code = bw_c$code/1e9\n"
        append body "echo \"gain_db_c$code = \$&gain_c$code\"\necho \"bw_ghz_c$code = \$&bw_ghz_c$code\"\n"
    }
    append body "alter voffset dc=0\n"
    foreach code $measured {
        set outputs {buf outp outn}
        if {$full && $code in $probes} {
            lappend outputs dec d1p d1n
        }
        append body [delay_lines $corner $code $outputs]
    }
    append body "echo bench done\n.endc"
    set log [spice::run $folder linebuf "rx_linebuf deskew" $body]

    set names {output_cm power_mw ref_v tail_vsd pair_vsd decoder_tail_vsd decoder_pair_vsd line_v}
    if {$full} {
        lappend names out_m60 in_m60 out_m10 in_m10 out_p10 in_p10 out_p60 in_p60
        lappend names tail_vsd_peak pair_vsd_peak decoder_tail_vsd_peak decoder_pair_vsd_peak line_v_peak
        foreach code $probes {
            lappend names gain_db_c$code bw_ghz_c$code dec_delay_c$code
        }
    }
    foreach code $measured {
        lappend names buf_delay_c$code
    }
    set values [spice::values $log $names]

    # delay at every code, straight lines between the measured ones
    set delays {}
    for {set code 0} {$code < 32} {incr code} {
        set below [lindex $measured 0]
        foreach known $measured {
            if {$known <= $code} {
                set below $known
            }
        }
        set above [lindex $measured end]
        foreach known [lreverse $measured] {
            if {$known >= $code} {
                set above $known
            }
        }
        set low [dict get $values buf_delay_c$below]
        set high [dict get $values buf_delay_c$above]
        set share [expr {$above == $below ? 0.0 : double($code - $below) / ($above - $below)}]
        lappend delays [expr {($low + $share * ($high - $low)) * 1e-12}]
    }
    dict set values delays $delays
    return $values
}

# rx_clkbuf loaded by a slicer pair: delay at the probe codes and power
proc deskew::clkbuf {corner folder} {
    variable probes
    puts "deskew: rx_clkbuf at [dict get $corner name], codes $probes"
    set body "[spice::header $corner][spice::cells][drive]
vclkbuf vddclk 0 {vdd}
Xclk in ref code0 code1 code2 code3 code4 outp outn vddclk 0 rx_clkbuf
[slicers load outp outn vddclk]
.control
set noaskquit
op
let clk_power_mw = -i(vclkbuf)*v(vddclk)*1e3
echo \"clk_power_mw = \$&clk_power_mw\"
"
    foreach code $probes {
        append body [delay_lines $corner $code {clk outp outn}]
    }
    append body "echo bench done\n.endc"
    set log [spice::run $folder clkbuf "rx_clkbuf deskew" $body]
    set names {clk_power_mw}
    foreach code $probes {
        lappend names clk_delay_c$code
    }
    return [spice::values $log $names]
}
