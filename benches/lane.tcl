#!/usr/bin/env tclsh
# Lane bench

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib deskew.tcl]
source [file join $here lib slicer.tcl]
source [file join $here lib lane.tcl]

# Read the corner and overrides
set arguments {}
set overrides {}
set model_only 0
foreach word $argv {
    if {$word eq "--model"} {
        set model_only 1
    } elseif {[string match *=* $word]} {
        lappend overrides $word
    } else {
        lappend arguments $word
    }
}
set corner [spice::override [spice::corner [lindex $arguments 0]] $overrides]
set folder [spice::folder lane $corner]
puts "lane: corner [dict get $corner name], wirex [dict get $corner wirex], folder $folder"

if {[catch {
    lane::main $corner $folder $model_only
} message]} {
    puts stderr "lane: $message"
    exit 1
}
