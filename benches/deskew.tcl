#!/usr/bin/env tclsh
# Deskew bench

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib deskew.tcl]

set corner [spice::arguments $argv]
set folder [spice::folder deskew $corner]

# Report a budget miss without hiding the figures
proc note {text} {
    puts "note: $text"
}

if {[catch {
    set values [deskew::linebuf $corner $folder]
    set clock [deskew::clkbuf $corner $folder]
} message]} {
    puts stderr "deskew: $message"
    exit 1
}

# Step and range over the 32 codes
set delays [dict get $values delays]
set step 0
for {set code 1} {$code < 32} {incr code} {
    set change [expr {([lindex $delays $code] - [lindex $delays [expr {$code - 1}]]) * 1e12}]
    if {$change <= 0} {
        note "delay falls from code [expr {$code - 1}] to $code ([format %.2f $change] ps)"
    }
    set step [expr {max($step, abs($change))}]
}
set range [expr {([lindex $delays 31] - [lindex $delays 0]) * 1e12}]
spice::figure step_ps $step
spice::figure range_ps $range
foreach code $deskew::probes {
    spice::figure delay_ps_c$code [dict get $values buf_delay_c$code]
    spice::figure gain_db_c$code [dict get $values gain_db_c$code]
    spice::figure bw_ghz_c$code [dict get $values bw_ghz_c$code]
}

# Gain, linearity, common mode and power
set dc_gain [expr {([dict get $values out_p10] - [dict get $values out_m10]) / ([dict get $values in_p10] - [dict get $values in_m10])}]
set wide_gain [expr {([dict get $values out_p60] - [dict get $values out_m60]) / ([dict get $values in_p60] - [dict get $values in_m60])}]
set compression [expr {100 * (1 - $wide_gain / $dc_gain)}]
set cm [dict get $values output_cm]
spice::figure dc_gain $dc_gain
spice::figure compression_pct $compression "gain lost at 60 mV"
spice::figure output_cm_v $cm
spice::figure linebuf_power_mw [dict get $values power_mw]
if {$dc_gain < 1.5} { note "DC gain [format %.3f $dc_gain] is below the 1.5 budget" }
if {$compression > 10} { note "gain falls by [format %.1f $compression] % at 60 mV" }
if {[dict get $values decoder_tail_vsd] < 0.1} {
    note "the line buffer's output level leaves the decoder tails [format %.3f [dict get $values decoder_tail_vsd]] V, below 0.1 V"
}

# Bandwidth budget at code 0 and at the codes a trained line uses
if {[dict get $values bw_ghz_c0] < 12} {
    note "bandwidth [format %.2f [dict get $values bw_ghz_c0]] GHz at code 0 is below the 12 GHz budget"
}
foreach code $deskew::trained {
    if {[dict get $values bw_ghz_c$code] < 10} {
        note "bandwidth [format %.2f [dict get $values bw_ghz_c$code]] GHz at trained code $code is below the 10 GHz budget"
    }
}

# Headroom: balanced, and with the line at its positive peak
foreach {name label} {tail_vsd "stage 1 tail" pair_vsd "stage 1 pair" decoder_tail_vsd "rx_decoder tail" decoder_pair_vsd "rx_decoder pair"} {
    spice::figure ${name}_v [dict get $values $name] "$label, balanced"
    spice::figure ${name}_peak_v [dict get $values ${name}_peak] "$label, line at [format %.3f [dict get $values line_v_peak]] V"
}
if {[dict get $values tail_vsd_peak] < 0.1} {
    note "stage 1 tail keeps [format %.3f [dict get $values tail_vsd_peak]] V at the line's peak, below 0.1 V"
}

# Clock path against line buffer plus decoder
set worst 0
foreach code $deskew::probes {
    set tracking [expr {[dict get $clock clk_delay_c$code] - [dict get $values dec_delay_c$code]}]
    spice::figure clk_delay_ps_c$code [dict get $clock clk_delay_c$code]
    spice::figure data_delay_ps_c$code [dict get $values dec_delay_c$code] "rx_linebuf and rx_decoder"
    spice::figure tracking_ps_c$code $tracking
    if {abs($tracking) > abs($worst)} {
        set worst $tracking
    }
}
spice::figure tracking_ps $worst "worst of codes $deskew::probes"
spice::figure clkbuf_power_mw [dict get $clock clk_power_mw]
puts "deskew: done at [dict get $corner name]"
