#!/usr/bin/env tclsh
# Clock-to-data drift bench

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib deskew.tcl]
source [file join $here lib lane.tcl]
source [file join $here lib clock.tcl]

set corner [spice::arguments $argv]
set folder [spice::folder drift $corner]
set typical [spice::corner tt]

# Floor code of the latest line (line 3, with the 12 ps of extra length), as the lane trains it
set line 3
set deskew $lane::floor_code
set ui 62.5e-12

# Sliding edges of the sampling run: eight even slicers a half picosecond apart, twelve cycles
set edge_step 0.5e-12
set edge_cycles 12
set edge_amplitude 0.010
set edge_time 10e-12
set edge_lead 20e-12
set cpu_total 0.0

proc ps {value} {
    return [format %.2f [expr {$value * 1e12}]]
}

# Flight of the clock line and of the latest data line to the RX pads
proc flights {corner folder} {
    lassign [lane::arrivals $corner $folder] arrivals clock
    return [dict create clock [dict get $clock arrival] data [lindex $arrivals [expr {$::line - 1}]]]
}

# rx_linebuf at code 0 and at a deskew code, loaded by four decoders, one of them measured
proc data_path {corner folder deskew} {
    set body "[spice::header $corner][spice::cells][deskew::drive]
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
[deskew::slicers load1 d1p d1n vdddec]
.options rshunt=$lane::shunt
.control
set noaskquit
optran 1 1 1 0 1n 0
alter voffset dc=0
"
    set names {}
    foreach code [lsort -unique [list 0 $deskew]] {
        append body [deskew::delay_lines $corner $code {buf outp outn dec d1p d1n}]
        lappend names buf_delay_c$code dec_delay_c$code
    }
    append body "echo bench done\n.endc"
    set values [spice::values [spice::run $folder data "rx_linebuf and rx_decoder at the deskew code" $body] $names]
    set result {}
    dict for {name value} $values {
        if {$name in $names} {
            dict set result $name [expr {$value * 1e-12}]
        }
    }
    return $result
}

# Clock path to ck at some centring codes
proc clock_codes {corner folder name codes} {
    set body "[spice::header $corner][spice::cells][clock::tone][clock::path]
.options rshunt=$lane::shunt
.control
set noaskquit
optran 1 1 1 0 1n 0
[clock::set_code $corner duty 4 8]"
    foreach code $codes {
        append body "[clock::set_code $corner code 5 $code][clock::measure_lines $corner c$code]"
    }
    append body "echo bench done\n.endc"
    set log [spice::run $folder $name "rx_clkbuf, rx_c2c and sixteen slicer clock inputs" $body]
    set values [spice::values $log [concat {*}[lmap code $codes {clock::names c$code}]]]
    set result {}
    foreach code $codes {
        set measured [clock::results $corner $values c$code]
        if {[dict get $measured low] > 0.1 * [dict get $corner vdd] || [dict get $measured high_level] < 0.9 * [dict get $corner vdd]} {
            error "ck does not swing rail to rail at centring code $code"
        }
        dict set measured tck0 [dict get $values tck_c${code}_1]
        dict set result $code $measured
    }
    return $result
}

# Differential edge source of one even slicer: level alternates each cycle
proc edge_source {index times} {
    set level [expr {-$::edge_amplitude}]
    set points [list 0 $level]
    foreach time $times {
        lappend points [format %.5g [expr {$time - $::edge_time / 2}]] $level
        set level [expr {-$level}]
        lappend points [format %.5g [expr {$time + $::edge_time / 2}]] $level
    }
    set plus {}
    set minus {}
    foreach {time value} $points {
        lappend plus $time [format %.5f [expr {$clock::common + $value / 2}]]
        lappend minus $time [format %.5f [expr {$clock::common - $value / 2}]]
    }
    return "vedgep$index edgep$index 0 pwl($plus)\nvedgen$index edgen$index 0 pwl($minus)\n"
}

# Sampling instant after ck rising, from edges sliding across the even slicers' decisions
proc sampling {corner folder code clock} {
    global edge_step edge_cycles edge_lead
    set period $clock::period
    set half [expr {[dict get $corner vdd] / 2.0}]

    # Start the edges ten periods ahead of the clock run's first measured ck edge. Each edge is
    # timed against its own cycle's ck, so the sampling run needs no settled rx_c2c delay.
    set first [expr {[dict get $clock tck0] - 10 * $period}]
    set inputs {}
    set sources ""
    set edges {}
    for {set index 0} {$index < $clock::slicers} {incr index} {
        set times {}
        for {set cycle 0} {$cycle < $edge_cycles} {incr cycle} {
            lappend times [expr {$first + $cycle * $period - $edge_lead + ($cycle * $clock::slicers + $index) * $edge_step}]
        }
        dict set edges $index $times
        dict set inputs $index [list edgep$index edgen$index]
        append sources [edge_source $index $times]
    }
    set stop [expr {$first + ($edge_cycles + 1) * $period}]
    set body "[spice::header $corner][spice::cells][clock::tone][clock::path $inputs]$sources
.options rshunt=$lane::shunt
.control
set noaskquit
optran 1 1 1 0 1n 0
[clock::set_code $corner duty 4 8][clock::set_code $corner code 5 $code]tran 1p [format %.4g $stop]
"
    set names {}
    for {set cycle 0} {$cycle <= $edge_cycles} {incr cycle} {
        set guess [expr {$first + $cycle * $period - 30e-12}]
        append body "meas tran tck_$cycle when v(ck)=$half rise=1 td=[format %.5g $guess]\necho \"tck_$cycle = \$&tck_$cycle\"\n"
        lappend names tck_$cycle
    }
    for {set index 0} {$index < $clock::slicers} {incr index} {
        append body "let pin$index = v(p${index}e)-v(n${index}e)\n"
        set cycle 0
        foreach time [dict get $edges $index] {
            set tag ${index}_$cycle
            incr cycle
            append body "meas tran tedge_$tag when pin$index=0 cross=1 td=[format %.5g [expr {$time - 5e-12}]]\necho \"tedge_$tag = \$&tedge_$tag\"\n"
            append body "let at_$tag = tck_$cycle - 5p\nmeas tran q_$tag find v(q${index}e) at=at_$tag\necho \"q_$tag = \$&q_$tag\"\n"
            lappend names tedge_$tag q_$tag
        }
    }
    append body "echo bench done\n.endc"
    set log [spice::run $folder sampling "sliding edges into the even slicers at centring code $code" $body]
    set values [spice::values $log $names]

    # offset of each edge at the pin from its cycle's ck rising, and whether its new level was taken
    set path [file join $folder sampling.txt]
    set handle [open $path w]
    for {set index 0} {$index < $clock::slicers} {incr index} {
        for {set cycle 0} {$cycle < $edge_cycles} {incr cycle} {
            set tag ${index}_$cycle
            set offset [expr {[dict get $values tedge_$tag] - [dict get $values tck_$cycle]}]
            set new [expr {$cycle % 2 == 0 ? 1 : 0}]
            set decided [expr {[dict get $values q_$tag] > $half ? 1 : 0}]
            puts $handle [format "%.6e %d" $offset [expr {$decided == $new}]]
        }
    }
    close $handle
    if {[catch {exec [lane::python] [file join $::here lib clock_measure.py] sampling $path 2>@1} text]} {
        error "sampling instant: $text"
    }
    return [expr {[dict get [spice::values $text sample_ps] sample_ps] * 1e-12}]
}

# Runs of one corner at a centring code and a deskew code
# Clock path runs already made at the same corner can be passed in, so code 0 runs once at tt.
proc runs {corner folder code deskew {known {}}} {
    file mkdir $folder
    puts "drift: runs at [dict get $corner name], centring code $code, deskew code $deskew"
    set clock {}
    set codes {}
    foreach wanted [lsort -unique [list 0 $code]] {
        if {[dict exists $known $wanted]} {
            dict set clock $wanted [dict get $known $wanted]
        } else {
            lappend codes $wanted
        }
    }
    if {[llength $codes]} {
        set clock [dict merge $clock [clock_codes $corner $folder clock $codes]]
    }
    set result [dict create code $code deskew $deskew flight [flights $corner $folder] \
        data [data_path $corner $folder $deskew] clock $clock \
        sample [sampling $corner $folder $code [dict get $clock $code]]]

    # bank this set's CPU time, because the next set reuses the deck names
    set ::cpu_total [expr {$::cpu_total + [spice::cpu_seconds]}]
    set spice::cpu {}
    return $result
}

# Every term of a set of runs
proc terms {runs} {
    dict with runs {
        return [dict create \
            flight [expr {[dict get $flight clock] - [dict get $flight data]}] \
            clock_stages [dict get $clock 0 buffer] \
            clock_units [expr {[dict get $clock $code buffer] - [dict get $clock 0 buffer]}] \
            c2c [dict get $clock $code c2c] \
            sample $sample \
            data_stages [expr {[dict get $data buf_delay_c0] + [dict get $data dec_delay_c$deskew] - [dict get $data buf_delay_c$deskew]}] \
            data_units [expr {[dict get $data buf_delay_c$deskew] - [dict get $data buf_delay_c0]}]]
    }
}

# Clock less data, before the whole UIs are taken off
proc lead {terms} {
    return [expr {[dict get $terms flight] + [dict get $terms clock_stages] + [dict get $terms clock_units] \
        + [dict get $terms c2c] + [dict get $terms sample] - [dict get $terms data_stages] - [dict get $terms data_units]}]
}

if {[catch {
    # train the codes at tt: the sampling instant on the decoded eye centre, modulo one UI
    puts "drift: training the centring code at tt"
    set training [runs $typical [file join $folder typical] 31 $deskew]
    set flight [dict get $training flight]
    set data [dict get $training data]
    set clock [dict get $training clock]
    set sample [dict get $training sample]

    # The clock path moves first. Only where its range runs out does the latest line move below
    # its floor code, by as little as brings the eyes within half a unit of the best reachable,
    # because every unit switched into a data line costs bandwidth.
    set start [expr {[dict get $clock 0 buffer] + [dict get $clock 0 c2c]}]
    set unit [expr {([dict get $clock 31 buffer] + [dict get $clock 31 c2c] - $start) / 31.0}]
    set data_unit [expr {([dict get $data dec_delay_c$deskew] - [dict get $data dec_delay_c0]) / double($deskew)}]
    set candidates {}
    for {set shift 0} {$shift <= $deskew} {incr shift} {
        set data_delay [expr {[dict get $flight data] + [dict get $data dec_delay_c$deskew] - $shift * $data_unit}]
        for {set code 0} {$code < 32} {incr code} {
            set clock_delay [expr {[dict get $flight clock] + $start + $code * $unit + $sample}]
            set error [expr {$clock_delay - $data_delay}]
            lappend candidates [list $code $shift [expr {$error - $ui * round($error / $ui)}]]
        }
    }
    set best [tcl::mathfunc::min {*}[lmap item $candidates {expr {abs([lindex $item 2])}}]]
    set chosen ""
    foreach item $candidates {
        lassign $item code shift error
        if {abs($error) > $best + $unit / 2} {
            continue
        }
        if {$chosen eq "" || $shift < [lindex $chosen 1] || ($shift == [lindex $chosen 1] && abs($error) < abs([lindex $chosen 2]))} {
            set chosen $item
        }
    }
    lassign $chosen centre shift residual
    set deskew [expr {$deskew - $shift}]
    puts "drift: centring code $centre and deskew code $deskew at tt, the sampling instant [ps $residual] ps from the eye centre by the code-0 and code-31 runs"

    # the same codes at tt, where the training runs serve when they match, and at this corner
    if {$centre == 31 && $deskew == $lane::floor_code} {
        set typical_terms [terms $training]
    } else {
        set typical_terms [terms [runs $typical [file join $folder typical_codes] $centre $deskew $clock]]
    }
    if {[dict get $corner name] eq "tt" && ![dict exists $corner overrides]} {
        set here_terms $typical_terms
    } else {
        set here_terms [terms [runs $corner $folder $centre $deskew]]
    }
} message]} {
    puts stderr "drift: $message"
    exit 1
}

# Take the tone's crossings to within half a period of their tt values
# A tone's crossing gives the clock path's delay only modulo its period, so a corner's value is
# read as the one nearest to tt's.
foreach term {clock_stages c2c} {
    set value [dict get $here_terms $term]
    set reference [dict get $typical_terms $term]
    dict set here_terms $term [expr {$value + $clock::period * round(($reference - $value) / $clock::period)}]
}

# Whole UIs are fixed by the typical run, so only the drift moves the figure
set whole [expr {round([lead $typical_terms] / $ui)}]
set clock_data [expr {[lead $here_terms] - $whole * $ui}]
set names [list \
    flight "clock line less line $line, pad to pad" \
    clock_stages "rx_clkbuf at centring code 0" \
    clock_units "rx_clkbuf at the centring code less code 0" \
    c2c "rx_c2c, rx_clkbuf output to ck" \
    sample "slicer clock to sampling instant" \
    data_stages "rx_linebuf at code 0 and rx_decoder" \
    data_units "rx_linebuf at the deskew code less code 0"]
puts "drift: term at [dict get $corner name] and at tt (ps)"
foreach {term about} $names {
    set value [dict get $here_terms $term]
    set move [expr {$value - [dict get $typical_terms $term]}]
    spice::figure ${term}_ps [expr {$value * 1e12}] "$about; [format %+.2f [expr {$move * 1e12}]] ps from tt"
}
set untracked [expr {[dict get $here_terms c2c] + [dict get $here_terms sample]}]
set untracked_tt [expr {[dict get $typical_terms c2c] + [dict get $typical_terms sample]}]
spice::figure untracked_cmos_ps [expr {$untracked * 1e12}] "rx_c2c and slicer; [format %+.2f [expr {($untracked - $untracked_tt) * 1e12}]] ps from tt"
spice::figure units_ps [expr {([dict get $here_terms clock_units] - [dict get $here_terms data_units]) * 1e12}] "centring units less deskew units"
spice::figure centring_code $centre "trained at tt"
spice::figure deskew_code $deskew "line $line, the latest"
spice::figure clock_data_ps [expr {$clock_data * 1e12}] "sampling instant less decoded data crossing, whole UIs from tt taken off"
spice::figure cpu_s [expr {$cpu_total + [spice::cpu_seconds]}] "every ngspice run of the bench"
puts "drift: done at [dict get $corner name]"
