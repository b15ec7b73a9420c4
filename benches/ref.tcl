#!/usr/bin/env tclsh
# rx_ref bench

source [file join [file dirname [info script]] lib spice.tcl]

set corner [spice::arguments $argv]
set folder [spice::folder ref $corner]

# Clock line at the RX end: 8 GHz, 44 mV around the 111 mV mean, 35 Ohm source
set mean 0.111
set swing 0.044
set stop 8n

# Pulse behind 70 Ohm into a term70, so the line end has the clock line's 35 Ohm
proc line {name node low high delay width period} {
    return "v$name ${name}drive 0 pulse([expr {2 * $low}] [expr {2 * $high}] $delay 10p 10p $width $period)
r$name ${name}drive $node {70*rscale}
X${name}term $node vdd 0 term70
"
}

puts "ref: rx_ref at [dict get $corner name], clock line at 8 GHz, line 1 quiet and three data lines toggling"
set low [expr {$mean - $swing}]
set high [expr {$mean + $swing}]
set body "[spice::header $corner][spice::cells]
vsupply vdd 0 {vdd}
vrefsupply vddref 0 {vdd}
vcode code 0 0
[line clock clk $low $high 0 52.5p 125p]
Xref clk ref vddref 0 rx_ref
"

# Five line buffers, each behind its own rx_refport
# Line 1 stays at the mean, so its port shows only what reaches it from the other four consumers.
# The other data lines toggle at different rates so that their kickback does not line up.
append body [line data1 in1 $mean $mean 0 1n 2n]
set periods {125p 250p 375p}
for {set line 2} {$line <= 4} {incr line} {
    set period [lindex $periods [expr {$line - 2}]]
    set width [format %gp [expr {[string trimright $period p] / 2.0 - 10}]]
    append body [line data$line in$line [expr {$mean - 0.06}] [expr {$mean + 0.06}] [expr {$line * 11}]p $width $period]
}
for {set line 1} {$line <= 4} {incr line} {
    append body "Xport$line ref ref$line 0 rx_refport\n"
    append body "Xbuf$line in$line ref$line code code code code code outp$line outn$line vdd 0 rx_linebuf\n"
}
append body "Xport5 ref ref5 0 rx_refport\nXbuf5 clk ref5 code code code code code outp5 outn5 vdd 0 rx_linebuf\n"
append body "
.control
set noaskquit
tran 1p $stop
meas tran clock_mean avg v(clk) from=6n to=$stop
meas tran ref_mean avg v(ref1) from=6n to=$stop
meas tran ref_pp pp v(ref1) from=6n to=$stop
meas tran shared_pp pp v(ref) from=6n to=$stop
meas tran own_pp pp v(ref2) from=6n to=$stop
let miss = abs(v(ref1) - ref_mean)
meas tran settle when miss=1e-3 fall=last
let error_mv = (ref_mean - clock_mean)*1e3
let ripple_mv = ref_pp*1e3
let shared_ripple_mv = shared_pp*1e3
let own_ripple_mv = own_pp*1e3
let settle_ns = settle*1e9
meas tran ref_current avg i(vrefsupply) from=6n to=$stop
let tail1_drop = v(vddref) - v(xref.tail1)
let tail2_drop = v(vddref) - v(xref.tail2)
let pair_source = v(xref.tail1) - v(ref)
let pair_drain = v(xref.sb) - v(xref.x1b)
meas tran tail1_vsd avg tail1_drop from=6n to=$stop
meas tran tail2_vsd avg tail2_drop from=6n to=$stop
meas tran pair_vsg avg pair_source from=6n to=$stop
meas tran pair_vsd avg pair_drain from=6n to=$stop
let ref_power_mw = -ref_current*[dict get $corner vdd]*1e3
echo \"error_mv = \$&error_mv\"
echo \"ripple_mv = \$&ripple_mv\"
echo \"shared_ripple_mv = \$&shared_ripple_mv\"
echo \"own_ripple_mv = \$&own_ripple_mv\"
echo \"settle_ns = \$&settle_ns\"
echo \"ref_power_mw = \$&ref_power_mw\"
echo bench done
.endc"
set log [spice::run $folder ref "rx_ref on the clock line" $body]
set values [spice::values $log {error_mv ripple_mv shared_ripple_mv own_ripple_mv settle_ns ref_power_mw tail1_vsd tail2_vsd pair_vsg pair_vsd}]

spice::figure error_mv [dict get $values error_mv] "quiet line's ref input less the clock line mean, 6 to 8 ns"
spice::figure ripple_mv [dict get $values ripple_mv] "quiet line's ref input, peak to peak, 6 to 8 ns"
spice::figure shared_ripple_mv [dict get $values shared_ripple_mv] "rx_ref output, peak to peak"
spice::figure own_ripple_mv [dict get $values own_ripple_mv] "ref input of line 2, which toggles every UI, its own kickback included"
spice::figure settle_ns [dict get $values settle_ns] "last time the quiet line's ref input is 1 mV off its final mean"
spice::figure ref_power_mw [dict get $values ref_power_mw]
spice::figure tail1_vsd [dict get $values tail1_vsd] "input pair tail, mean over 6 to 8 ns"
spice::figure tail2_vsd [dict get $values tail2_vsd] "mirror stage tail"
spice::figure pair_vsg [dict get $values pair_vsg] "input pair"
spice::figure pair_vsd [dict get $values pair_vsd] "input pair, feedback side"

if {abs([dict get $values error_mv]) > 1} { spice::fail "error [dict get $values error_mv] mV is above 1 mV" }
if {[dict get $values ripple_mv] > 0.25} { spice::fail "ripple [dict get $values ripple_mv] mV is above 0.25 mV" }
if {[dict get $values settle_ns] > 4} { spice::fail "settling [dict get $values settle_ns] ns is above 4 ns" }
foreach name {tail1_vsd tail2_vsd pair_vsd} {
    if {[dict get $values $name] < 0.1} { spice::fail "$name [dict get $values $name] V is below 0.1 V" }
}
if {[dict get $values pair_vsg] > 0.4} { spice::fail "input pair Vsg [dict get $values pair_vsg] V is above 0.4 V" }

spice::finish ref $corner
