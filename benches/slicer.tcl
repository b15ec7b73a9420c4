#!/usr/bin/env tclsh
# rx_slicer, rx_trim and rx_c2c bench

source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib receive.tcl]

set corner [spice::arguments $argv]
set folder [spice::folder slicer $corner]
set vdd [dict get $corner vdd]
set half [expr {$vdd / 2.0}]

# Timing: 8 GHz clock, three cycles to settle, then one sample per slicer per cycle
set period 125e-12
set settle 3
set cycles 48
set stop [expr {($settle + $cycles + 2) * $period}]

# Decoder outputs seen from a slicer pair: about 750 Ohm and 15 fF, around 0.19 V
set common 0.19
set source_r 750
set source_c 15f

# Clock into rx_c2c: a sine, about 100 mV peak differential at the pins after the source pole
set clock_amplitude 0.062

# Ramps (peak differential, V) and trim codes of the even and odd slicer on each pair
set pairs {
    a {ramp 0.012 even 64 odd 64}
    b {ramp 0.150 even 0 odd 127}
    c {ramp 0.080 even 32 odd 96}
    d {edges 0.002 even 64 odd 64}
}

# Sliding edges on pair d: one per cycle, each 1.5 ps later against the clock than the last
set edge_start 15e-12
set edge_step 1.5e-12
set edge_time 10e-12

proc measure_start {cycle} {
    return [expr {($::settle + $cycle) * $::period}]
}

# Differential source as two PWL halves around the common level
proc differential {name points} {
    set positive {}
    set negative {}
    foreach {time value} $points {
        lappend positive [format %.4g $time] [format %.6f [expr {$::common + $value / 2}]]
        lappend negative [format %.4g $time] [format %.6f [expr {$::common - $value / 2}]]
    }
    return "v${name}p ${name}sp 0 pwl($positive)
v${name}n ${name}sn 0 pwl($negative)
r${name}p ${name}sp ${name}p {$::source_r*rscale}
r${name}n ${name}sn ${name}n {$::source_r*rscale}
c${name}p ${name}p 0 {$::source_c*cscale}
c${name}n ${name}n 0 {$::source_c*cscale}
"
}

# Ramp value at a time, as the source drives it
proc ramp_value {peak time} {
    set start [measure_start 0]
    set end [measure_start $::cycles]
    if {$time <= $start} { return [expr {-$peak}] }
    if {$time >= $end} { return $peak }
    return [expr {-$peak + 2 * $peak * ($time - $start) / ($end - $start)}]
}

proc ramp_points {peak} {
    return [list 0 [expr {-$peak}] [measure_start 0] [expr {-$peak}] [measure_start $::cycles] $peak]
}

# Level of pair d after the edge of a cycle: high on even cycles
proc edge_level {cycle amplitude} {
    return [expr {$cycle % 2 == 0 ? $amplitude : -$amplitude}]
}

proc edge_points {amplitude} {
    set points [list 0 [edge_level -1 $amplitude]]
    for {set cycle 0} {$cycle < $::cycles + 2} {incr cycle} {
        set centre [expr {[measure_start $cycle] + $::edge_start + $cycle * $::edge_step}]
        lappend points [expr {$centre - $::edge_time / 2}] [edge_level [expr {$cycle - 1}] $amplitude]
        lappend points [expr {$centre + $::edge_time / 2}] [edge_level $cycle $amplitude]
    }
    return $points
}

proc bits {code} {
    set text ""
    for {set bit 0} {$bit < 7} {incr bit} {
        append text " [expr {($code >> $bit) & 1 ? "high" : "0"}]"
    }
    return $text
}

# Reset state of one slicer, since its clock starts low: latch nodes high, input stage empty, q low
proc slicer_nodesets {instance q qb} {
    set node [string tolower $instance]
    set high $::vdd
    set lines ".nodeset v($node.ckb)=$high v($node.ckd)=0 v($node.lp)=$high v($node.ln)=$high"
    return "$lines v($node.dp)=0 v($node.dn)=0 v($q)=0 v($qb)=$high\n"
}

# Deck: rx_c2c on eight slicers, each with its own rx_trim
proc slicer_deck {} {
    global corner common clock_amplitude source_r source_c pairs cycles settle period half stop vdd
    set body "[spice::header $corner][spice::cells]
vc2c vddc2c 0 {vdd}
vslicers vddslice 0 {vdd}
vtrims vddtrim 0 {vdd}
vloads vddload 0 {vdd}
vhigh high 0 {vdd}

vclockp clocksp 0 sin($common $clock_amplitude 8g 0 0 0)
vclockn clocksn 0 sin($common $clock_amplitude 8g 0 0 180)
rclockp clocksp clockp {$source_r*rscale}
rclockn clocksn clockn {$source_r*rscale}
cclockp clockp 0 {$source_c*cscale}
cclockn clockn 0 {$source_c*cscale}
Xc2c clockp clockn 0 0 0 vddc2c ck ckb vddc2c 0 rx_c2c
croutep ck 0 {4f*wirex*cscale}
crouten ckb 0 {4f*wirex*cscale}
"
    foreach {pair setting} $pairs {
        if {[dict exists $setting ramp]} {
            append body [differential in$pair [ramp_points [dict get $setting ramp]]]
        } else {
            append body [differential in$pair [edge_points [dict get $setting edges]]]
        }
        foreach side {even odd} clock {ck ckb} {
            set name $pair$side
            append body [slicer_nodesets Xslicer$name q$name qb$name]
            append body "Xtrim$name[bits [dict get $setting $side]] trimp$name trimn$name vddtrim 0 rx_trim
Xslicer$name in${pair}p in${pair}n $clock trimp$name trimn$name q$name qb$name vddslice 0 rx_slicer
Nloadp$name ql$name q$name vddload vddload pmos_lvt nfin=2
Nloadn$name ql$name q$name 0 0 nmos_lvt nfin=2
Nloadbp$name qbl$name qb$name vddload vddload pmos_lvt nfin=2
Nloadbn$name qbl$name qb$name 0 0 nmos_lvt nfin=2
"
        }
    }
    # Newton ends in NaN at ss_cold from rx_c2c's balanced start unless every node has a path
    # to ground. 10 GOhm carries under 0.1 nA, far below any node's own current.
    append body ".options rshunt=1e10\n"
    return "$body[cycle_control]"
}

# Per cycle: clock edges at the slicers, the decisions, the rx_c2c input crossing and the pair d edge
proc cycle_control {} {
    global cycles settle period half stop vdd
    set begin [measure_start 0]
    set end [measure_start $cycles]
    set body "
.control
set noaskquit
tran 1p $stop
let clockin = v(clockp) - v(clockn)
let edgein = v(indp) - v(indn)
let cycle = 0
let last = $half
while cycle < $cycles
  let start = ($settle + cycle) * $period
  meas tran tin when clockin=0 rise=1 td=\$&start
  meas tran tck when v(ck)=$half rise=1 td=\$&tin
  meas tran tckfall when v(ck)=$half fall=1 td=\$&tck
  meas tran tckb when v(ckb)=$half rise=1 td=\$&tck
  let next = tck + $period - 20p
  meas tran tcknext when v(ck)=$half rise=1 td=\$&next
  let next = tckb + $period - 20p
  meas tran tckbnext when v(ckb)=$half rise=1 td=\$&next
  let early = start - 20p
  meas tran tedge when edgein=0 cross=1 td=\$&early
"
    foreach pair {a b c d} {
        append body "  meas tran d${pair}even find v(q${pair}even) at=\$&tcknext\n"
        append body "  meas tran d${pair}odd find v(q${pair}odd) at=\$&tckbnext\n"
    }
    append body "  let tq = 0
  if (ddeven - $half) * (last - $half) < 0
    meas tran tq when v(qdeven)=$half cross=1 td=\$&tck
  end
  let last = ddeven
  echo \"cycle \$&cycle \$&tin \$&tck \$&tckfall \$&tckb \$&tedge \$&tq \$&daeven \$&daodd \$&dbeven \$&dbodd \$&dceven \$&dcodd \$&ddeven \$&ddodd\"
  let cycle = cycle + 1
end
meas tran amplitude pp clockin from=$begin to=$end
let c2c_input_mv = amplitude * 500
meas tran current_c2c avg i(vc2c) from=$begin to=$end
meas tran current_slicers avg i(vslicers) from=$begin to=$end
meas tran current_trims avg i(vtrims) from=$begin to=$end
let c2c_power_mw = -current_c2c * $vdd * 1e3
let slicer_power_mw = -current_slicers * $vdd * 1e3
let trim_power_mw = -current_trims * $vdd * 1e3
echo \"c2c_input_mv = \$&c2c_input_mv\"
echo \"c2c_power_mw = \$&c2c_power_mw\"
echo \"slicer_power_mw = \$&slicer_power_mw\"
echo \"trim_power_mw = \$&trim_power_mw\"
echo bench done
.endc"
    return $body
}

# Step 1: the slicers on their ramps and edges; a failed measure keeps its old value, so any
# failure in the log is fatal
puts "slicer: rx_c2c driving eight rx_slicer with rx_trim at [dict get $corner name], $cycles cycles"
set log [spice::run $folder slicer "rx_c2c, eight rx_slicer and rx_trim" [slicer_deck]]
set values [spice::values $log {c2c_input_mv c2c_power_mw slicer_power_mw trim_power_mw}]
puts "slicer: simulation done, reading $cycles cycles"
foreach line [split $log \n] {
    if {[regexp -nocase {^\s*error|meas\S*\s.*failed} $line]} {
        puts "FAIL: ngspice reported: [string trim $line]"
        exit 1
    }
}

# Collect the per-cycle table
set rows {}
foreach line [split $log \n] {
    if {[regexp {^cycle\s+(.*)$} $line -> fields]} {
        lappend rows [lrange $fields 0 end]
    }
}
if {[llength $rows] != $cycles} {
    puts "FAIL: [llength $rows] of $cycles cycles in the log"
    exit 1
}
set columns {cycle tin tck tckfall tckb tedge tq daeven daodd dbeven dbodd dceven dcodd ddeven ddodd}
set table {}
foreach row $rows {
    foreach name $columns value $row {
        if {![string is double -strict $value]} {
            puts "FAIL: cycle [lindex $row 0] has no number for $name"
            exit 1
        }
        dict set table [expr {int([lindex $row 0])}] $name $value
    }
}

proc column {name} {
    set list {}
    for {set cycle 0} {$cycle < $::cycles} {incr cycle} {
        lappend list [dict get $::table $cycle $name]
    }
    return $list
}

proc mean {list} {
    return [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
}

# rx_c2c delay and duty, averaged over the second half, after its input coupling has settled
set delays {}
set spacing {}
set high_time {}
for {set cycle [expr {$cycles / 2}]} {$cycle < $cycles} {incr cycle} {
    set row [dict get $table $cycle]
    set tck [dict get $row tck]
    lappend delays [expr {$tck - [dict get $row tin]}]
    lappend spacing [expr {[dict get $row tckb] - $tck - $period / 2}]
    lappend high_time [expr {[dict get $row tckfall] - $tck - $period / 2}]
}
set c2c_delay [expr {[mean $delays] * 1e12}]
set ckb_skew [expr {[mean $spacing] * 1e12}]
set ck_high [expr {[mean $high_time] * 1e12}]
set duty_error [expr {max(abs($ckb_skew), abs($ck_high))}]

# Boundary of a decision list that should run one way then the other: the count of the first
# kind, so a short dither near the threshold averages out; a long one fails
proc boundary {decisions first what} {
    set count 0
    set first_other -1
    set last_first -1
    for {set index 0} {$index < [llength $decisions]} {incr index} {
        if {[lindex $decisions $index] == $first} {
            incr count
            set last_first $index
        } elseif {$first_other < 0} {
            set first_other $index
        }
    }
    if {$count == 0 || $count == [llength $decisions]} {
        puts "FAIL: $what never switches"
        exit 1
    }
    if {$last_first - $first_other > 3} {
        puts "FAIL: $what dithers over [expr {$last_first - $first_other + 1}] cycles"
        exit 1
    }
    return $count
}

# Sampling instant: where pair d's even slicer stops seeing the new level and sees the old one
set amplitude [dict get $pairs d edges]
set seen {}
foreach cycle [column cycle] level [column ddeven] {
    set decision [expr {$level > $half ? 1 : -1}]
    set new [expr {[edge_level [expr {int($cycle)}] $amplitude] > 0 ? 1 : -1}]
    lappend seen [expr {$decision == $new}]
}
set switch [boundary $seen 1 "pair d's sampling"]
set before [expr {[dict get $table [expr {$switch - 1}] tedge] - [dict get $table [expr {$switch - 1}] tck]}]
set after [expr {[dict get $table $switch tedge] - [dict get $table $switch tck]}]
set sample [expr {($before + $after) / 2}]
set sample_ps [expr {$sample * 1e12}]

# Clock to q with a settled 2 mV input: cycles that sample the old level with the next edge at
# least 20 ps away, or the new level at least 45 ps after its edge (three source time constants)
set delays {}
for {set cycle 1} {$cycle < $cycles} {incr cycle} {
    if {$cycle > $switch - 30 && $cycle < $switch + 14} {
        continue
    }
    set now [expr {[dict get $table $cycle ddeven] > $half}]
    set last [expr {[dict get $table [expr {$cycle - 1}] ddeven] > $half}]
    if {$now != $last} {
        lappend delays [expr {[dict get $table $cycle tq] - [dict get $table $cycle tck]}]
    }
}
if {[llength $delays] < 3} {
    puts "FAIL: only [llength $delays] clock-to-q samples on pair d"
    exit 1
}
set clock_to_q [expr {[tcl::mathfunc::max {*}$delays] * 1e12}]

# Trip points on the ramps, the input taken at the source at each sampling instant
proc trip {pair side} {
    set peak [dict get $::pairs $pair ramp]
    set clock [expr {$side eq "even" ? "tck" : "tckb"}]
    set decisions {}
    set inputs {}
    for {set cycle 0} {$cycle < $::cycles} {incr cycle} {
        lappend decisions [expr {[dict get $::table $cycle d$pair$side] > $::half}]
        lappend inputs [ramp_value $peak [expr {[dict get $::table $cycle $clock] + $::sample}]]
    }
    set index [boundary $decisions 0 "slicer $pair$side on its ramp"]
    return [expr {([lindex $inputs [expr {$index - 1}]] + [lindex $inputs $index]) / 2 * 1e3}]
}

set offset [trip a even]
set offset_odd [trip a odd]
set trips [dict create 0 [trip b even] 32 [trip c even] 64 $offset 96 [trip c odd] 127 [trip b odd]]
puts "slicer: trip points (mV) by code: $trips"
set steps {}
foreach {low high} {0 32 32 64 64 96 96 127} {
    lappend steps [expr {([dict get $trips $low] - [dict get $trips $high]) / ($high - $low)}]
}
set step_mean [expr {([dict get $trips 0] - [dict get $trips 127]) / 127.0}]
set step_max [tcl::mathfunc::max {*}$steps]
set step_min [tcl::mathfunc::min {*}$steps]
set range [expr {min([dict get $trips 0] - $offset, $offset - [dict get $trips 127])}]

spice::figure offset_mv $offset "trip point of the even slicer at code 64"
spice::figure offset_odd_mv $offset_odd "trip point of the odd slicer at code 64"
spice::figure trim_step_mv $step_mean "mean step, codes 0 to 127"
spice::figure trim_step_max_mv $step_max "largest of the steps between codes 0, 32, 64, 96, 127"
spice::figure trim_range_mv $range "smaller side of the trim range around code 64"
spice::figure clock_to_q_ps $clock_to_q "largest, 2 mV input, ck rising to q at vdd/2"
spice::figure sample_ps $sample_ps "sampling instant after ck rising at the slicer pin"
spice::figure c2c_delay_ps $c2c_delay "input zero crossing to ck rising"
spice::figure c2c_duty_ps $duty_error "ck high time [format %.2f $ck_high] ps and ck to ckb [format %.2f $ckb_skew] ps off half a period"
spice::figure c2c_input_mv [dict get $values c2c_input_mv] "peak differential at the rx_c2c pins"
spice::figure c2c_power_mw [dict get $values c2c_power_mw]
spice::figure slicer_power_mw [dict get $values slicer_power_mw] "eight slicers with their clock inverters"
spice::figure trim_power_mw [dict get $values trim_power_mw] "eight DACs"

# Step 2: offset of the path ahead of the slicers over fixed mismatch seeds
# Every device of four rx_linebuf and four rx_decoder takes a Vth shift of 15 mV/sqrt(fins) from a
# seeded Gaussian; rx_ref stays nominal (bits 1 to 3 cancel its error), and the slicer pair's own
# part is its Pelgrom estimate.
# One cell's subcircuit under a new name, every device with its own Vth shift
proc mismatched {cell name} {
    set handle [open [file join $spice::root cells $cell.sp]]
    set text [read $handle]
    close $handle
    return [receive::mismatched $text $cell $name]
}

proc path_offsets {seeds} {
    global corner folder common
    set hadamard {t0 {1 1 1 1} t1 {1 1 -1 -1} t2 {1 -1 1 -1} t3 {1 -1 -1 1}}
    set offsets {}
    foreach seed $seeds {
        expr {srand($seed)}
        set body "[spice::header $corner][spice::cells]"
        for {set line 1} {$line <= 4} {incr line} {
            append body "[mismatched rx_linebuf rx_linebuf_$line]\n"
        }
        for {set bit 0} {$bit < 4} {incr bit} {
            append body "[mismatched rx_decoder rx_decoder_$bit]\n"
        }
        append body "vdd vdd 0 {vdd}\nvclock clockdrive 0 0.222\nrclock clockdrive clk {70*rscale}\nXclockterm clk vdd 0 term70\nXref clk ref vdd 0 rx_ref\n"
        for {set line 1} {$line <= 4} {incr line} {
            append body "vline$line drive$line 0 0.222\nrline$line drive$line in$line {70*rscale}\nXterm$line in$line vdd 0 term70\n"
            append body "Xline$line in$line ref 0 0 0 0 0 o${line}p o${line}n vdd 0 rx_linebuf_$line\n"
        }
        foreach bit {0 1 2 3} mode {t0 t1 t2 t3} settings [spice::decoder_settings] {
            set pins {}
            foreach line {1 2 3 4} sign [dict get $hadamard $mode] {
                lappend pins {*}[expr {$sign > 0 ? "o${line}p o${line}n" : "o${line}n o${line}p"}]
            }
            append body "Xdec$bit $pins dec${bit}p dec${bit}n vdd 0 rx_decoder_$bit $settings\n"
        }
        append body ".control\nset noaskquit\nop\n"
        foreach bit {0 1 2 3} {
            append body "let offset$bit = (v(dec${bit}p)-v(dec${bit}n))*1e3\necho \"offset$bit = \$&offset$bit\"\n"
        }
        append body "echo bench done\n.endc"
        set log [spice::run $folder offset_$seed "receive path offset, seed $seed" $body]
        set values [spice::values $log {offset0 offset1 offset2 offset3}]
        lappend offsets [lmap bit {0 1 2 3} {dict get $values offset$bit}]
    }
    return $offsets
}

set seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16}
set offsets [path_offsets $seeds]
puts "slicer: path offsets over [llength $seeds] seeds done"
set pair_sigma [expr {15.0 * sqrt(2.0 / 12)}]
set worst_sigma 0
foreach bit {0 1 2 3} {
    set column [lmap row $offsets {lindex $row $bit}]
    set spread [receive::sigma $column]
    set total [expr {sqrt($spread ** 2 + $pair_sigma ** 2)}]
    set worst_sigma [expr {max($worst_sigma, $total)}]
    spice::figure path_offset_sigma_mv_b$bit $spread "four rx_linebuf and rx_decoder $bit, [llength $seeds] seeds"
}
spice::figure slicer_pair_sigma_mv $pair_sigma "Pelgrom estimate of the 12-fin input pair"
spice::figure offset_sigma_mv $worst_sigma "worst bit, path and slicer pair together"
spice::figure trim_cover_sigma [expr {$range / $worst_sigma}] "trim half-range over the worst offset sigma"
if {$range < 5 * $worst_sigma} {
    puts "note: the trim covers [format %.2f [expr {$range / $worst_sigma}]] sigma of the path offset, short of 5"
}

# Step 3: gate drive of the slicer's input pair as evaluation starts, its clocked tail being a switch
set body "[spice::header $corner][spice::cells]vdd vdd 0 {vdd}\nvck ck 0 {vdd}\nvinp inp 0 $common\nvinn inn 0 $common
Xtrim 0 0 0 0 0 0 vdd trimp trimn vdd 0 rx_trim\nXslicer inp inn ck trimp trimn q qb vdd 0 rx_slicer
.control\nset noaskquit\nop\nlet pair_vsg = v(xslicer.tail)-v(inp)
echo \"pair_vsg = \$&pair_vsg\"\necho bench done\n.endc"
set headroom [spice::values [spice::run $folder headroom "rx_slicer with its clock high" $body] {pair_vsg}]
spice::figure slicer_pair_vsg_v [dict get $headroom pair_vsg] "clock high, inputs at [format %.2f $common] V"

# Checks against the block targets
if {$step_min <= 0} { spice::fail "trim is not monotonic: steps $steps mV" }
if {$step_max > 2.0} { spice::fail "trim step $step_max mV is above 2 mV" }
if {$clock_to_q > $period / 2 * 1e12} { spice::fail "clock to q $clock_to_q ps is longer than half a period" }
if {$duty_error > 2.0} { spice::fail "rx_c2c duty error $duty_error ps is above 2 ps" }
spice::finish slicer $corner
