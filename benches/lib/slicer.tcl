# Slicer offset and sampling instant from the slicer bench

namespace eval slicer {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Trim code that nulls the slicer's own offset, and its sampling instant after ck rising
# The bench exits non-zero when a block budget is missed; its figures still serve here, so a miss
# is reported and only a missing figure stops the lane.
proc slicer::offset {corner folder} {
    variable root
    set bench [file join $root benches slicer.tcl]
    set status [catch {exec tclsh $bench [dict get $corner name] 2>@1} text]
    foreach line [split $text \n] {
        if {[string match FAIL:* $line]} {
            puts "lane: slicer bench: $line"
        }
    }
    if {$status} {
        puts "lane: slicer bench exited non-zero"
    }
    set values [spice::values $text {offset_mv offset_odd_mv trim_step_mv sample_ps}]
    set offset [expr {([dict get $values offset_mv] + [dict get $values offset_odd_mv]) / 2.0}]

    # a higher code lowers the threshold by one step
    set trim [expr {64 + round($offset / [dict get $values trim_step_mv])}]
    return [list $trim [expr {[dict get $values sample_ps] * 1e-12}]]
}
