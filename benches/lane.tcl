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
foreach word $argv {
    if {[string match *=* $word]} {
        lappend overrides $word
    } else {
        lappend arguments $word
    }
}
set corner [spice::override [spice::corner [lindex $arguments 0]] $overrides]
set folder [spice::folder lane $corner]
puts "lane: corner [dict get $corner name], wirex [dict get $corner wirex], folder $folder"

if {[catch {
    lane::main $corner $folder
} message]} {
    puts stderr "lane: $message"
    exit 1
}
