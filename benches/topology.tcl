#!/usr/bin/env tclsh
# Line buffer first-stage topologies

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]

set corner [spice::arguments $argv]
set folder [spice::folder topology $corner]

# Line at 111 mV behind its 35 Ohm end, ref from a quiet clock line through rx_ref
set mean 0.111
set peak 0.060

# Resistor-loaded PMOS pairs, two in a row, each output near 0.1 V for the next pair
# The two other candidates are sized to about the current-mode front end's power at tt.
set resistor_loaded {
.subckt resistor_stage in ref outp outn vbias vdd vss
Ntail s vbias vdd vdd pmos_lvt nfin=8 nf=10
Ninp outn in s vdd pmos_lvt nfin=8 nf=5
Ninn outp ref s vdd pmos_lvt nfin=8 nf=5
Rloadp outp vss {360*rscale}
Rloadn outn vss {360*rscale}
Cjs s vss {4f*cscale}
Cjp outp vss {2f*cscale}
Cjn outn vss {2f*cscale}
.ends resistor_stage
.subckt resistor_front in ref outp outn vdd vss
Nbias vbias vbias vdd vdd pmos_lvt nfin=4 nf=5
Rbias vbias vss {1.3k*rscale}
X1 in ref x1p x1n vbias vdd vss resistor_stage
X2 x1p x1n outp outn vbias vdd vss resistor_stage
.ends resistor_front
}

# PMOS pair into resistors at half the supply, then an inverter transconductor with common-mode inverters
set inverter_based {
.subckt inverter_pair a y vdd vss size=4
Np y a vdd vdd pmos_lvt nfin={size}
Nn y a vss vss nmos_lvt nfin={size}
.ends inverter_pair
.subckt inverter_front in ref outp outn vdd vss
Nbias vbias vbias vdd vdd pmos_lvt nfin=4 nf=5
Rbias vbias vss {1.3k*rscale}
Ntail s vbias vdd vdd pmos_lvt nfin=8 nf=10
Ninp x1n in s vdd pmos_lvt nfin=8 nf=10
Ninn x1p ref s vdd pmos_lvt nfin=8 nf=10
Rloadp x1p vss {1.35k*rscale}
Rloadn x1n vss {1.35k*rscale}
Cjs s vss {8f*cscale}
Cjp x1p vss {4f*cscale}
Cjn x1n vss {4f*cscale}
Xgp x1p outn vdd vss inverter_pair size=20
Xgn x1n outp vdd vss inverter_pair size=20
Xdp outp outp vdd vss inverter_pair size=10
Xdn outn outn vdd vss inverter_pair size=10
Xcp outn outp vdd vss inverter_pair size=5
Xcn outp outn vdd vss inverter_pair size=5
Xtrip trip trip vdd vss inverter_pair size=20
Cwp outp vss {3.5f*cscale}
Cwn outn vss {3.5f*cscale}
.ends inverter_front
}

# Each candidate: its instance line and the Vsd or bias of its tails and inverters
# Every candidate drives 10 fF a side, about the gates of four decoder input pairs.
set candidates {
    current {
        instance "Xfront in ref 0 0 0 0 0 outp outn vddfront 0 rx_linebuf"
        headroom {tail_vsd {v(vddfront)-v(xfront.s1p)} pair_vsd {v(xfront.s1p)-v(xfront.x1p)}}
    }
    resistor {
        instance "Xfront in ref outp outn vddfront 0 resistor_front"
        headroom {tail1_vsd {v(vddfront)-v(xfront.x1.s)} tail2_vsd {v(vddfront)-v(xfront.x2.s)}}
    }
    inverter {
        instance "Xfront in ref outp outn vddfront 0 inverter_front"
        headroom {tail_vsd {v(vddfront)-v(xfront.s)} inverter_in_v {v(xfront.x1p)} inverter_trip_v {v(xfront.trip)} inverter_out_v {v(outp)}}
    }
}

# Deck of one candidate: op balanced and at the line's peak, DC gain, AC bandwidth, power
proc deck {name setting} {
    global corner mean peak resistor_loaded inverter_based
    set body "[spice::header $corner][spice::cells]
$resistor_loaded
$inverter_based
vfront vddfront 0 {vdd}
vline drive 0 dc [expr {2 * $mean}] ac 2
rline drive in {70*rscale}
Xterm in vddfront 0 term70
Cpad in 0 {120f*cscale}
vclock clockdrive 0 [expr {2 * $mean}]
rclock clockdrive clk {70*rscale}
Xclockterm clk vddfront 0 term70
vref vddref 0 {vdd}
Xref clk ref vddref 0 rx_ref
[dict get $setting instance]
Cloadp outp 0 {10f*cscale}
Cloadn outn 0 {10f*cscale}
.control
set noaskquit
"
    foreach {tag offset} [list balanced 0 peak $peak] {
        append body "alter vline dc=[expr {2 * ($mean + $offset)}]\nop\n"
        foreach {figure expression} [dict get $setting headroom] {
            append body "let ${figure}_$tag = $expression\necho \"${figure}_$tag = \$&${figure}_$tag\"\n"
        }
        if {$tag eq "balanced"} {
            append body "let power_mw = -i(vfront)*v(vddfront)*1e3\necho \"power_mw = \$&power_mw\"\n"
        }
    }
    foreach {tag offset} {up 0.01 down -0.01} {
        append body "alter vline dc=[expr {2 * ($mean + $offset)}]\nop\n"
        append body "let out = v(outp)-v(outn)\nlet input = v(in)-v(ref)\n"
        append body "echo \"out_$tag = \$&out\"\necho \"in_$tag = \$&input\"\n"
    }
    append body "alter vline dc=[expr {2 * $mean}]
ac dec 20 1e8 1e11
let gain = db((v(outp)-v(outn))/(v(in)-v(ref)))
meas ac gain_low find gain at=1e8
let edge = gain_low - 3
meas ac bw when gain=edge fall=1
let bw_ghz = bw/1e9
echo \"bw_ghz = \$&bw_ghz\"
echo bench done
.endc"
    return $body
}

puts "topology: first-stage candidates at [dict get $corner name]"
set failed 0
dict for {name setting} $candidates {
    if {[catch {
        set log [spice::run $folder $name "rx_linebuf front end, $name" [deck $name $setting]]
        set names {power_mw out_up in_up out_down in_down bw_ghz}
        foreach {figure expression} [dict get $setting headroom] {
            lappend names ${figure}_balanced ${figure}_peak
        }
        set values [spice::values $log $names]
    } message]} {
        puts "FAIL: $name: $message"
        set failed 1
        continue
    }
    set gain [expr {([dict get $values out_up] - [dict get $values out_down]) / ([dict get $values in_up] - [dict get $values in_down])}]
    spice::figure ${name}_gain $gain
    spice::figure ${name}_bw_ghz [dict get $values bw_ghz]
    spice::figure ${name}_power_mw [dict get $values power_mw]
    foreach {figure expression} [dict get $setting headroom] {
        spice::figure ${name}_${figure} [dict get $values ${figure}_balanced] "balanced"
        spice::figure ${name}_${figure}_peak [dict get $values ${figure}_peak] "line at [format %.3f [expr {$mean + $peak}]] V"
    }
}
if {$failed} {
    exit 1
}
puts "topology: done at [dict get $corner name]"
