#!/usr/bin/env tclsh
# Clock path bench

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib deskew.tcl]
source [file join $here lib lane.tcl]
source [file join $here lib clock.tcl]

set corner [spice::arguments $argv]
set folder [spice::folder c2c $corner]
set vdd [dict get $corner vdd]

# Runs: centring codes at the middle duty code, then the duty code's ends at centring code 15
set runs {c0 {0 8} c15 {15 8} c16 {16 8} c31 {31 8} d0 {15 0} d15 {15 15}}

puts "c2c: clock line tone through rx_clkbuf and rx_c2c to sixteen slicer clock inputs at [dict get $corner name]"
set clock::tail_names {}
set body "[spice::header $corner][spice::cells][clock::tone][clock::path]
.options rshunt=$lane::shunt
.control
set noaskquit
optran 1 1 1 0 1n 0
[clock::set_code $corner code 5 15][clock::set_code $corner duty 4 8]op
[clock::tail_lines rx_linebuf xclk.xbuffer vddclk][clock::tail_lines rx_decoder xclk.xreplica vddclk]"
foreach node {ap an a1p a1n} {
    append body "let bias_$node = v(xc2c.$node)\necho \"bias_$node = \$&bias_$node\"\n"
}
foreach node {t1p t2p} {
    append body "let vsd_$node = v(vddc2c)-v(xc2c.$node)\necho \"vsd_$node = \$&vsd_$node\"\n"
}
foreach node {t1n t2n} {
    append body "let vsd_$node = v(xc2c.$node)\necho \"vsd_$node = \$&vsd_$node\"\n"
}
foreach {tag codes} $runs {
    lassign $codes centre duty
    append body [clock::set_code $corner code 5 $centre][clock::set_code $corner duty 4 $duty]
    append body [clock::measure_lines $corner $tag]
}
append body "echo bench done\n.endc"

if {[catch {
    set log [spice::run $folder c2c "rx_clkbuf, rx_c2c and sixteen slicer clock inputs" $body]
    set names [concat $clock::tail_names {bias_ap bias_an bias_a1p bias_a1n vsd_t1p vsd_t1n vsd_t2p vsd_t2n}]
    foreach {tag codes} $runs {
        lappend names {*}[clock::names $tag]
    }
    set values [spice::values $log $names]
    set results {}
    foreach {tag codes} $runs {
        dict set results $tag [clock::results $corner $values $tag]
    }
} message]} {
    puts stderr "c2c: $message"
    exit 1
}
puts "c2c: simulation done"

# Swing and duty at the middle codes
set middle [dict get $results c15]
spice::figure c2c_input_mv [expr {[dict get $middle input] * 1e3}] "peak differential at the rx_c2c pins"
spice::figure ck_low_v [dict get $middle low]
spice::figure ck_high_v [dict get $middle high_level]
spice::figure ck_high_time_ps [expr {[dict get $middle high] * 1e12}] "ck high time less half a period"
spice::figure ckb_skew_ps [expr {[dict get $middle skew] * 1e12}] "ckb rising less half a period after ck rising"
foreach {tag codes} $runs {
    set result [dict get $results $tag]
    if {[dict get $result low] > 0.1 * $vdd || [dict get $result high_level] < 0.9 * $vdd} {
        puts "c2c: [format %.1f [expr {[dict get $result input] * 1e3}]] mV peak differential into rx_c2c at codes $codes"
        spice::fail "ck does not swing rail to rail at codes $codes ([format %.3f [dict get $result low]] to [format %.3f [dict get $result high_level]] V)"
    }
}

# Delay per centring code
foreach {tag codes} {c0 0 c15 15 c16 16 c31 31} {
    set result [dict get $results $tag]
    spice::figure clkbuf_delay_ps_c$codes [expr {[dict get $result buffer] * 1e12}] "line crossing of ref to rx_clkbuf output crossing"
    spice::figure c2c_delay_ps_c$codes [expr {[dict get $result c2c] * 1e12}] "rx_clkbuf output crossing to ck at vdd/2"
}
set delay {}
foreach code {0 15 16 31} {
    set result [dict get $results c$code]
    dict set delay $code [expr {([dict get $result buffer] + [dict get $result c2c]) * 1e12}]
}
set range [expr {[dict get $delay 31] - [dict get $delay 0]}]
set step [expr {[dict get $delay 16] - [dict get $delay 15]}]
spice::figure centring_range_ps $range "code 31 less code 0, line to ck"
spice::figure centring_step_ps [expr {$range / 31}] "mean step"
spice::figure centring_step_mid_ps $step "code 16 less code 15"
if {$range <= 0 || $step <= 0} {
    spice::fail "the delay does not rise with the centring code"
}

# Duty trim at centring code 15: ck rising to ckb rising, which spaces the even and odd samples
foreach code {0 15} {
    spice::figure duty_high_ps_d$code [expr {[dict get $results d$code high] * 1e12}] "ck high time less half a period at duty code $code"
}
set low [expr {[dict get $results d0 skew] * 1e12}]
set high [expr {[dict get $results d15 skew] * 1e12}]
spice::figure duty_skew_ps_d0 $low "ckb rising less half a period after ck rising at duty code 0"
spice::figure duty_skew_ps_d8 [expr {[dict get $middle skew] * 1e12}] "at duty code 8"
spice::figure duty_skew_ps_d15 $high "at duty code 15"
spice::figure duty_range_ps [expr {$low - $high}] "duty code 0 less code 15"
spice::figure duty_step_ps [expr {($low - $high) / 15}] "mean step"
set middle_skew [expr {[dict get $middle skew] * 1e12}]
if {!($low > $middle_skew && $middle_skew > $high)} {
    spice::fail "the duty trim does not bring ckb earlier against ck as its code rises"
}

# Headroom and power
foreach name [lsort $clock::tail_names] {
    spice::figure $name [dict get $values $name] "tail Vsd"
}
foreach node {ap an a1p a1n} {
    spice::figure bias_$node [dict get $values bias_$node] "rx_c2c inverter bias"
}
foreach node {t1p t1n t2p t2n} {
    spice::figure vsd_$node [dict get $values vsd_$node] "rx_c2c gain stage current limit Vsd"
}
spice::figure clkbuf_power_mw [dict get $middle clkbuf_mw]
spice::figure c2c_power_mw [dict get $middle c2c_mw] "with the sixteen slicer clock inputs"
spice::figure cpu_s [spice::cpu_seconds]

spice::finish c2c $corner
