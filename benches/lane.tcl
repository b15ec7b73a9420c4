#!/usr/bin/env tclsh
# Lane bench

set here [file dirname [file normalize [info script]]]
source [file join $here lib spice.tcl]
source [file join $here lib deskew.tcl]
source [file join $here lib lane.tcl]

set corner [spice::arguments $argv]
set folder [spice::folder lane $corner]
puts "lane: corner [join [spice::words $corner]], folder $folder"

if {[catch {
    lane::main $corner $folder
} message]} {
    puts stderr "lane: $message"
    exit 1
}
