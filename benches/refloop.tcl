#!/usr/bin/env tclsh
# rx_ref loop gain bench

source [file join [file dirname [info script]] lib spice.tcl]

set corner [spice::arguments $argv]
set folder [spice::folder refloop $corner]
set mean 0.111

# Take rx_ref from the netlist the other benches simulate
set source [expr {[info exists ::env(SIGNOFF_NETLIST)] ? $::env(SIGNOFF_NETLIST) : [file join $spice::root cells rx_ref.sp]}]
set handle [open $source]
set text [read $handle]
close $handle
if {![regexp -nocase {\n(\.subckt rx_ref clk ref vdd vss\s*\n.*?\n\.ends rx_ref)\s*\n} "\n$text\n" -> closed]} {
    puts stderr "refloop: no '.subckt rx_ref clk ref vdd vss' in $source"
    exit 1
}

# Open the loop at the pair's feedback gate in a renamed copy
# The gate is the only place where ref re-enters rx_ref, so the copy keeps every load of the closed loop.
set open [regsub -nocase {^\.subckt rx_ref clk ref vdd vss} $closed ".subckt rx_ref_open clk ref feedback vdd vss"]
set open [regsub -nocase {\.ends rx_ref$} $open ".ends rx_ref_open"]
set gates [regsub -all -nocase -line {^(Ninn\s+\S+\s+)ref(\s)} $open {\1feedback\2} open]
if {$gates != 1} {
    puts stderr "refloop: expected one Ninn with its gate on ref in rx_ref, found $gates"
    exit 1
}

puts "refloop: rx_ref at [dict get $corner name], loop open at the feedback gate, five ports and line buffers on ref"
set body "[spice::header $corner][spice::cells]
$open

vsupply vdd 0 {vdd}
vcode code 0 0
vclock clockdrive 0 [expr {2 * $mean}]
rclock clockdrive clk {70*rscale}
Xclockterm clk vdd 0 term70
Xref clk ref feedback vdd 0 rx_ref_open

* Carry ref's DC to the open gate and the test signal past it
Lbreak ref feedback 1k
Cinject feedback inject 1
vinject inject 0 dc 0 ac 1
"

# Load ref with five line buffers at the mean, each behind its own rx_refport
for {set line 1} {$line <= 5} {incr line} {
    set input [expr {$line == 5 ? "clk" : "in$line"}]
    if {$line < 5} {
        append body "vdata$line data${line}drive 0 [expr {2 * $mean}]\nrdata$line data${line}drive in$line {70*rscale}\nXdata${line}term in$line vdd 0 term70\n"
    }
    append body "Xport$line ref ref$line 0 rx_refport\n"
    append body "Xbuf$line $input ref$line code code code code code outp$line outn$line vdd 0 rx_linebuf\n"
}
append body "
.control
set noaskquit
ac dec 100 1k 20g
let loop = -v(ref)/v(feedback)
let gain_db = db(loop)
let phase_deg = cph(loop)*180/pi
meas ac dc_gain find gain_db at=1k
meas ac crossover when gain_db=0 fall=1
meas ac crossover_phase find phase_deg at=\$&crossover
meas ac phase_crossing when phase_deg=-180 fall=1
meas ac gain_at_crossing find gain_db at=\$&phase_crossing
let crossover_ghz = crossover*1e-9
let phase_margin_deg = 180 + crossover_phase
let gain_margin_db = -gain_at_crossing
echo \"crossover_ghz = \$&crossover_ghz\"
echo \"phase_margin_deg = \$&phase_margin_deg\"
echo \"gain_margin_db = \$&gain_margin_db\"
echo bench done
.endc"
set log [spice::run $folder refloop "rx_ref loop gain" $body]
set values [spice::values $log {dc_gain crossover crossover_phase phase_crossing gain_at_crossing crossover_ghz phase_margin_deg gain_margin_db}]

spice::figure loop_gain_db [dict get $values dc_gain] "at 1 kHz"
spice::figure crossover_ghz [dict get $values crossover_ghz] "loop gain through 0 dB"
spice::figure phase_margin_deg [dict get $values phase_margin_deg]
spice::figure gain_margin_db [dict get $values gain_margin_db] "where the phase reaches -180 degrees"

# Fail on margins too thin for a clean step
if {[dict get $values phase_margin_deg] < 50} { spice::fail "phase margin [dict get $values phase_margin_deg] degrees is below 50" }
if {[dict get $values gain_margin_db] < 10} { spice::fail "gain margin [dict get $values gain_margin_db] dB is below 10 dB" }

spice::finish refloop $corner
