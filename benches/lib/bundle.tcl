# Bundle nodesets from its blocks

namespace eval bundle {
    # ports that each block drives; every other port of a block, supplies aside, is an input
    variable outputs {
        rx_ref {ref} rx_refport {local} rx_linebuf {outp outn} rx_clkbuf {outp outn}
        rx_c2c {ck ckb} rx_decoder {outp outn} rx_trim {trimp trimn} rx_slicer {q qb}
    }
    # blocks with no active device, whose nodes the bundle's ports must fix
    variable passive {pad_esd term70 rx_termnet}
    variable supplies {vdd vss}
}

# Ports of every subcircuit in a text
proc bundle::ports {text} {
    set ports {}
    foreach line [nodeset::lines $text] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt"} {
            set names {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend names $word
            }
            dict set ports [lindex $words 1] $names
        }
    }
    return $ports
}

# Text of the cells that the decks include, with their own .include lines followed
proc bundle::cell_text {} {
    set text ""
    foreach {-> path} [regexp -all -inline -line {^\.include "([^"]+)"$} [spice::cells]] {
        append text [nodeset::expand $path] \n
    }
    if {$text eq ""} {
        error "bundle: the decks include no cells"
    }
    return $text
}

# Ports and instances of one subcircuit: each instance as its name, nets, cell and parameters
proc bundle::read {text cell} {
    set inside 0
    set instances {}
    foreach line [nodeset::lines $text] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {[lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $words 0] eq "x"} {
            set nets {}
            set parameters {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    lappend parameters $word
                } else {
                    lappend nets $word
                }
            }
            lappend instances [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end] $parameters]
        }
    }
    if {![info exists ports]} {
        error "bundle: no subcircuit $cell"
    }
    return [list $ports $instances]
}

# Blocks of a bundle in rounds, each block in the first round after every one of its inputs is known
# known lists the bundle's nets that the parent fixes. Passive blocks join no round, so every net
# of theirs must be fixed.
proc bundle::rounds {cells instances known} {
    variable outputs
    variable passive
    variable supplies
    set pending {}
    foreach item $instances {
        lassign $item label nets child
        if {$child in $passive} {
            foreach net $nets {
                if {$net ni $known} {
                    error "bundle: $label ($child) has net $net, which no bundle port fixes"
                }
            }
            continue
        }
        if {![dict exists $outputs $child]} {
            error "bundle: $label is a $child, which has no outputs listed"
        }
        if {![dict exists $cells $child]} {
            error "bundle: no subcircuit $child among the cells"
        }
        if {[llength $nets] != [llength [dict get $cells $child]]} {
            error "bundle: $label gives [llength $nets] nets to $child, which has [llength [dict get $cells $child]] ports"
        }
        lappend pending $item
    }
    set rounds {}
    while {[llength $pending]} {
        set ready {}
        set waiting {}
        foreach item $pending {
            lassign $item label nets child
            set known_all 1
            foreach port [dict get $cells $child] net $nets {
                if {$port ni [dict get $outputs $child] && $net ni $supplies && $net ni $known} {
                    set known_all 0
                }
            }
            lappend [expr {$known_all ? "ready" : "waiting"}] $item
        }
        if {![llength $ready]} {
            error "bundle: [join [lmap item $waiting {lindex $item 0}] {, }] wait on nets that no block drives"
        }
        foreach item $ready {
            lassign $item label nets child
            foreach port [dict get $cells $child] net $nets {
                if {$port in [dict get $outputs $child] && $net ni $known} {
                    lappend known $net
                }
            }
        }
        lappend rounds $ready
        set pending $waiting
    }
    return $rounds
}

# Nodesets of a bundle instance from each block's own operating point
# The parent gives the voltages of the nets on the bundle's inputs (pads, codes, supplies). Each
# round's blocks are solved in one deck, with their inputs on sources at the voltages that the
# blocks before them reached; their outputs are gate loads at DC, so each block's point is its
# point in the bundle. The result maps ngspice's names in the parent (under the bundle's
# instance, or the parent's net on an output port) to voltages.
proc bundle::nodesets {corner folder name path cell instance connections known} {
    set handle [open $path]
    set text [::read $handle]
    close $handle
    lassign [read $text $cell] ports instances
    if {[llength $connections] != [llength $ports]} {
        error "bundle: $instance gives [llength $connections] nets to $cell, which has [llength $ports] ports"
    }

    # bundle ports take the voltages of the parent's nets, where it gives them
    set values [dict create]
    set parent [dict create]
    foreach port $ports net $connections {
        set net [string tolower $net]
        dict set parent $port $net
        if {$net in {0 gnd}} {
            dict set values $port 0.0
        } elseif {[dict exists $known $net]} {
            dict set values $port [dict get $known $net]
        }
    }
    set prefix [string tolower $instance].

    set nodesets [dict create]
    set round 0
    foreach ready [rounds [ports [cell_text]] $instances [dict keys $values]] {
        incr round

        # one deck a round, every ready block with its inputs on sources
        set deck "[spice::header $corner][spice::cells]"
        set driven {}
        foreach item $ready {
            lassign $item label nets child parameters
            foreach net $nets {
                if {[dict exists $values $net] && $net ni $driven} {
                    lappend driven $net
                    append deck "Vin_$net $net 0 [dict get $values $net]\n"
                }
            }
            append deck "$label [join $nets] $child [join $parameters]\n"
        }
        append deck ".options rshunt=1e9\n.control\noptran 1 1 1 0 1n 0\nop\n"
        set solution [file join $folder ${name}_round$round.ic]
        append deck "wrnodev $solution\necho bench done\n.endc\n"
        spice::run $folder ${name}_round$round "$cell blocks, round $round" $deck -held refuse
        set nets {}
        dict for {node volts} [spice::read_solution $solution] {
            if {$node in $driven} {
                continue
            }
            if {[string first . $node] < 0} {
                dict set values $node $volts
                lappend nets $node
            }
            if {[dict exists $parent $node]} {
                dict set nodesets [dict get $parent $node] $volts
            } else {
                dict set nodesets $prefix$node $volts
            }
        }
        puts "bundle: round $round solved [join [lmap item $ready {lindex $item 0}] { }] ([llength $nets] nets)"
    }
    return $nodesets
}
