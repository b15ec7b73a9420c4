#!/usr/bin/env tclsh
# rx_linebuf and rx_clkbuf deskew bench

source [file join [file dirname [info script]] lib spice.tcl]

set corner [spice::corner [lindex $argv 0]]
set folder [spice::folder deskew $corner]
set failures {}

# Line step around the 111 mV mean (V) and time of its midpoint
set mean 0.111
set swing 0.030
set start 20e-12
set window 140p
set codes {}
for {set code 0} {$code < 32} {incr code} {
    lappend codes $code
}
set probes {0 15 31}

proc fail {text} {
    lappend ::failures $text
    puts "FAIL: $text"
}

# Code inputs driven as CMOS levels
proc code_sources {} {
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        append text "vcode$bit code$bit 0 0\n"
    }
    return $text
}

# Control lines that set the code sources to one code
proc set_code {code} {
    set text ""
    for {set bit 0} {$bit < 5} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? [dict get $::corner vdd] : 0}]
        append text "alter vcode$bit dc=$level\n"
    }
    return $text
}

# Shared drive: data-like step through a terminated 70 Ohm line end, ref from rx_ref on a quiet clock line
proc drive {} {
    global mean swing start
    set low [expr {2 * ($mean - $swing)}]
    set high [expr {2 * ($mean + $swing)}]
    return "
vline drive 0 pulse($low $high [expr {$start - 5e-12}] 10p 10p 1n 2n) ac 2
rline drive in {70*rscale}
Xterm in vdd 0 term70
vclock clockdrive 0 [expr {2 * $mean}]
rclock clockdrive clk {70*rscale}
Xclockterm clk vdd 0 term70
vref vddref 0 {vdd}
Xref clk ref vddref 0 rx_ref
[code_sources]"
}

# Two slicer inputs on every decoder output, as the StrongARM input pairs load them
set slicer_load {
.subckt slicer_pair inp inn vdd vss
Ntail1 s1 vss vdd vdd pmos_lvt nfin=16 nf=1
N1p d1 inp s1 vdd pmos_lvt nfin=8 nf=2
N1n d1 inn s1 vdd pmos_lvt nfin=8 nf=2
Ntail2 s2 vss vdd vdd pmos_lvt nfin=16 nf=1
N2p d2 inp s2 vdd pmos_lvt nfin=8 nf=2
N2n d2 inn s2 vdd pmos_lvt nfin=8 nf=2
R1 d1 vss 2k
R2 d2 vss 2k
.ends slicer_pair
}

# Delay measurement of one code into the transient plot
proc delay_lines {code outputs} {
    set text "[set_code $code]tran 0.5p $::window\nlet din = v(in)-v(ref)\nmeas tran tin_c$code when din=0 rise=1\n"
    foreach {tag plus minus} $outputs {
        append text "let d$tag = v($plus)-v($minus)\n"
        append text "meas tran t${tag}_c$code when d$tag=0 rise=1\n"
        append text "let ${tag}_delay_c$code = (t${tag}_c$code - tin_c$code)*1e12\n"
        append text "echo \"${tag}_delay_c$code = \$&${tag}_delay_c$code\"\n"
    }
    return $text
}

# ---- rx_linebuf with four decoders ----
puts "deskew: rx_linebuf at [dict get $corner name], codes 0..31"
set body "[spice::header $corner][spice::cells]$slicer_load
[drive]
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
Xload1 d1p d1n vdddec 0 slicer_pair
Xload2 d2p d2n vdddec 0 slicer_pair
Xload3 d3p d3n vdddec 0 slicer_pair
Xload4 d4p d4n vdddec 0 slicer_pair
.control
set noaskquit
op
let output_cm = (v(outp)+v(outn))/2
let power_mw = -i(vbuffer)*v(vddbuf)*1e3
let ref_v = v(ref)
echo \"output_cm = \$&output_cm\"
echo \"power_mw = \$&power_mw\"
echo \"ref_v = \$&ref_v\"
dc vline [expr {2 * ($mean - 0.06)}] [expr {2 * ($mean + 0.06)}] 0.02
let dout = v(outp)-v(outn)
let dc_gain = (dout\[7\]-dout\[5\])/(v(in)\[7\]-v(in)\[5\])
let wide_gain = (dout\[12\]-dout\[0\])/(v(in)\[12\]-v(in)\[0\])
let compression_pct = 100*(1 - wide_gain/dc_gain)
echo \"dc_gain = \$&dc_gain\"
echo \"compression_pct = \$&compression_pct\"
"
foreach code $probes {
    append body "[set_code $code]ac dec 20 1e8 1e11\n"
    append body "let gdiff = db((v(outp)-v(outn))/(v(in)-v(ref)))\n"
    append body "meas ac gain_c$code find gdiff at=1e8\nlet glow = gain_c$code - 3\n"
    append body "meas ac bw_c$code when gdiff=glow fall=1\n"
    append body "let bw_ghz_c$code = bw_c$code/1e9\n"
    append body "echo \"gain_db_c$code = \$&gain_c$code\"\necho \"bw_ghz_c$code = \$&bw_ghz_c$code\"\n"
}
foreach code $codes {
    set outputs {buf outp outn}
    if {$code in $probes} {
        lappend outputs dec d1p d1n
    }
    append body [delay_lines $code $outputs]
}
append body "echo bench done\n.endc"
set log [spice::run $folder linebuf "rx_linebuf deskew" $body]

set names {output_cm power_mw ref_v dc_gain compression_pct}
foreach code $probes {
    lappend names gain_db_c$code bw_ghz_c$code dec_delay_c$code
}
foreach code $codes {
    lappend names buf_delay_c$code
}
set values [spice::values $log $names]

# Step and range over the 32 codes
set step 0
set previous ""
foreach code $codes {
    set delay [dict get $values buf_delay_c$code]
    if {$previous ne ""} {
        set change [expr {$delay - $previous}]
        if {$change <= 0} {
            fail "delay falls from code [expr {$code - 1}] to $code ($change ps)"
        }
        set step [expr {max($step, abs($change))}]
    }
    set previous $delay
}
set range [expr {[dict get $values buf_delay_c31] - [dict get $values buf_delay_c0]}]

spice::figure step_ps $step
spice::figure range_ps $range
foreach code $probes {
    spice::figure delay_ps_c$code [dict get $values buf_delay_c$code]
}
foreach code $probes {
    spice::figure gain_db_c$code [dict get $values gain_db_c$code]
    spice::figure bw_ghz_c$code [dict get $values bw_ghz_c$code]
}
spice::figure dc_gain [dict get $values dc_gain]
spice::figure compression_pct [dict get $values compression_pct] "gain lost at 60 mV"
spice::figure output_cm_v [dict get $values output_cm]
spice::figure linebuf_power_mw [dict get $values power_mw]

if {$step > 2.0} { fail "step $step ps is above 2.0 ps" }
if {$range < 24} { fail "range $range ps is below 24 ps" }
if {[dict get $values dc_gain] < 1} { fail "DC gain [dict get $values dc_gain] is below 1" }
set cm [dict get $values output_cm]
if {$cm < 0.17 || $cm > 0.33} { fail "output common mode $cm V is outside 0.17 to 0.33 V" }

# ---- rx_clkbuf against the data path ----
puts "deskew: rx_clkbuf at [dict get $corner name], codes $probes"
set body "[spice::header $corner][spice::cells]$slicer_load
[drive]
vclkbuf vddclk 0 {vdd}
Xclk in ref code0 code1 code2 code3 code4 outp outn vddclk 0 rx_clkbuf
Xload outp outn vddclk 0 slicer_pair
.control
set noaskquit
op
let clk_power_mw = -i(vclkbuf)*v(vddclk)*1e3
echo \"clk_power_mw = \$&clk_power_mw\"
"
foreach code $probes {
    append body [delay_lines $code {clk outp outn}]
}
append body "echo bench done\n.endc"
set log [spice::run $folder clkbuf "rx_clkbuf deskew" $body]
set names {clk_power_mw}
foreach code $probes {
    lappend names clk_delay_c$code
}
set clock [spice::values $log $names]

set worst 0
foreach code $probes {
    set tracking [expr {[dict get $clock clk_delay_c$code] - [dict get $values dec_delay_c$code]}]
    spice::figure clk_delay_ps_c$code [dict get $clock clk_delay_c$code]
    spice::figure data_delay_ps_c$code [dict get $values dec_delay_c$code] "rx_linebuf and rx_decoder"
    spice::figure tracking_ps_c$code $tracking
    if {abs($tracking) > abs($worst)} {
        set worst $tracking
    }
}
spice::figure tracking_ps $worst "worst of codes $probes"
spice::figure clkbuf_power_mw [dict get $clock clk_power_mw]

if {[llength $failures]} {
    puts "deskew: [llength $failures] failures at [dict get $corner name]"
    exit 1
}
puts "deskew: passed at [dict get $corner name]"
