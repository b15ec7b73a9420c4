# Logic levels for .nodeset cards

namespace eval nodeset {}

# Text of a SPICE file with its .include lines replaced by the files they name
proc nodeset::expand {path {depth 0}} {
    if {$depth > 8} {
        error "nodeset: .include nested too deep at $path"
    }
    set handle [open $path]
    set text [::read $handle]
    close $handle
    set result ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            if {[file pathtype $included] ne "absolute"} {
                set included [file join [file dirname $path] $included]
            }
            append result [expand $included [expr {$depth + 1}]] \n
        } else {
            append result $line \n
        }
    }
    return $result
}

# Lines of a SPICE text, comments dropped and continuations joined
proc nodeset::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Subcircuits of some SPICE files: ports, transistors and instances of each
proc nodeset::read {paths} {
    set cells [dict create]
    foreach path $paths {
        set name ""
        foreach line [lines [expand $path]] {
            set words [string tolower $line]
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                # ports end at the first parameter default
                set name [lindex $words 1]
                set ports {}
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0 || $word eq "params:"} {
                        break
                    }
                    lappend ports $word
                }
                dict set cells $name [dict create ports $ports devices {} instances {}]
            } elseif {$first eq ".ends"} {
                set name ""
            } elseif {$name eq ""} {
                continue
            } elseif {[string index $first 0] eq "n"} {
                lassign $words device drain gate source bulk model
                if {![string match ?mos* $model]} {
                    error "nodeset: $path: device $device has no nmos or pmos model"
                }
                dict with cells $name {
                    lappend devices [list $device [string index $model 0] $drain $gate $source]
                }
            } elseif {[string index $first 0] eq "x"} {
                # the subcircuit is the last word that is not a parameter
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    lappend nodes $word
                }
                dict with cells $name {
                    lappend instances [list $first [lrange $nodes 0 end-1] [lindex $nodes end]]
                }
            }
        }
    }
    return $cells
}

# Transistors of an instance, with ngspice's hierarchical node names
# Ports keep the parent's names, so the top level's ground stays 0.
proc nodeset::flatten {cells instance nodes cell {prefix ""}} {
    if {![dict exists $cells $cell]} {
        error "nodeset: no subcircuit $cell"
    }
    set ports [dict get $cells $cell ports]
    if {[llength $ports] != [llength $nodes]} {
        error "nodeset: $instance gives [llength $nodes] nodes to $cell, which has [llength $ports] ports"
    }
    set path "$prefix$instance."
    set map [dict create]
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    set flat {}
    foreach device [dict get $cells $cell devices] {
        lassign $device name type drain gate source
        set terminals {}
        foreach node [list $drain $gate $source] {
            lappend terminals [expr {[dict exists $map $node] ? [dict get $map $node] : "$path$node"}]
        }
        lappend flat [list $path$name $type {*}$terminals]
    }
    foreach child [dict get $cells $cell instances] {
        lassign $child name child_nodes child_cell
        set mapped {}
        foreach node $child_nodes {
            lappend mapped [expr {[dict exists $map $node] ? [dict get $map $node] : "$path$node"}]
        }
        lappend flat {*}[flatten $cells $name $mapped $child_cell $path]
    }
    return $flat
}

# Switch-level levels of the logic nodes
# fixed holds driven nodes (0 or 1). Nodes matching an analog pattern take no level, and
# devices whose gate has no level never conduct. The start values give each latch and keeper
# its side. A node left with no path to a driven node, such as the middle of a stack whose
# devices are both off, floats and is left out.
proc nodeset::solve {devices fixed analog {start {}}} {
    set levels [dict merge $start $fixed]
    set logic {}
    foreach device $devices {
        lassign $device name type drain gate source
        foreach node [list $drain $gate $source] {
            if {[dict exists $fixed $node] || [dict exists $logic $node]} {
                continue
            }
            set is_analog 0
            foreach pattern $analog {
                if {[string match $pattern $node]} {
                    set is_analog 1
                    break
                }
            }
            if {!$is_analog} {
                dict set logic $node 1
                if {![dict exists $levels $node]} {
                    dict set levels $node 0
                }
            }
        }
    }

    for {set pass 0} {$pass < 2000} {incr pass} {
        # group logic nodes joined by conducting devices
        # A driven node marks the groups that it touches and joins none, so a path from vdd to
        # ground through a fighting device does not tie every node to both rails.
        array unset parent
        foreach node [dict keys $logic] {
            set parent($node) $node
        }
        set touches {}
        foreach device $devices {
            lassign $device name type drain gate source
            if {![dict exists $levels $gate]} {
                continue
            }
            set on [expr {$type eq "n" ? [dict get $levels $gate] == 1 : [dict get $levels $gate] == 0}]
            if {!$on} {
                continue
            }
            if {[info exists parent($drain)] && [info exists parent($source)]} {
                set a [find parent $drain]
                set b [find parent $source]
                if {$a ne $b} {
                    set parent($a) $b
                }
            } elseif {[info exists parent($drain)] && [dict exists $fixed $source]} {
                lappend touches $drain [dict get $fixed $source]
            } elseif {[info exists parent($source)] && [dict exists $fixed $drain]} {
                lappend touches $source [dict get $fixed $drain]
            }
        }

        # a group takes the level of the driven nodes it touches
        array unset driven
        foreach {node level} $touches {
            lappend driven([find parent $node]) $level
        }
        set changes {}
        foreach node [dict keys $logic] {
            set group [find parent $node]
            if {![info exists driven($group)]} {
                continue
            }
            set found [lsort -unique $driven($group)]
            if {[llength $found] == 1 && [dict get $levels $node] != $found} {
                lappend changes $node $found
            }
        }
        if {![llength $changes]} {
            set result [dict create]
            foreach node [dict keys $logic] {
                set group [find parent $node]
                if {[info exists driven($group)] && [llength [lsort -unique $driven($group)]] == 1} {
                    dict set result $node [dict get $levels $node]
                }
            }
            return $result
        }

        # A latch updated on both sides at once flips back and forth, so after a few passes
        # only the first change is taken each pass.
        if {$pass >= 10} {
            set changes [lrange $changes 0 1]
        }
        dict for {node level} $changes {
            dict set levels $node $level
        }
    }
    error "nodeset: logic levels did not settle in 2000 passes"
}

# Root of a node's group, with path halving
proc nodeset::find {name node} {
    upvar 1 $name parent
    while {$parent($node) ne $node} {
        set parent($node) $parent($parent($node))
        set node $parent($node)
    }
    return $node
}

# Voltages of solved logic nodes, with a threshold drop where a level arrives only weakly
# A PMOS passes a 0 and an NMOS a 1 only to within a threshold of the rail, so a node that no
# strong path reaches is set drop away from its rail. Nodes reached through a weak device
# from a strong one are searched after every strong one.
proc nodeset::volts {devices fixed levels vdd drop} {
    set neighbours [dict create]
    foreach device $devices {
        lassign $device name type drain gate source
        set level [expr {[dict exists $fixed $gate] ? [dict get $fixed $gate] : ([dict exists $levels $gate] ? [dict get $levels $gate] : "")}]
        if {$level eq "" || ($type eq "n" ? $level != 1 : $level != 0)} {
            continue
        }
        dict lappend neighbours $drain [list $source $type]
        dict lappend neighbours $source [list $drain $type]
    }

    # breadth-first from the driven nodes, strong paths first
    set strong {}
    set weak {}
    set queue {}
    dict for {node level} $fixed {
        lappend queue $node
        dict set strong $node $level
    }
    set later {}
    while {[llength $queue] || [llength $later]} {
        if {![llength $queue]} {
            set queue $later
            set later {}
        }
        set queue [lassign $queue node]
        set is_strong [dict exists $strong $node]
        set level [expr {$is_strong ? [dict get $strong $node] : [dict get $weak $node]}]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach pair [dict get $neighbours $node] {
            lassign $pair next type
            if {![dict exists $levels $next] || [dict get $levels $next] != $level} {
                continue
            }
            if {[dict exists $strong $next] || (!$is_strong && [dict exists $weak $next])} {
                continue
            }
            set passes [expr {$is_strong && (($type eq "n" && $level == 0) || ($type eq "p" && $level == 1))}]
            if {$passes} {
                dict set strong $next $level
                dict unset weak $next
                lappend queue $next
            } elseif {![dict exists $weak $next]} {
                dict set weak $next $level
                lappend later $next
            }
        }
    }

    set result [dict create]
    dict for {node level} $levels {
        if {[dict exists $strong $node]} {
            dict set result $node [expr {$level * $vdd}]
        } elseif {[dict exists $weak $node]} {
            dict set result $node [expr {$level ? $vdd - $drop : $drop}]
        }
    }
    return $result
}

# .nodeset cards from logic levels and analog voltages
proc nodeset::cards {levels vdd {analog {}}} {
    set text ""
    foreach node [lsort [dict keys $levels]] {
        append text [format ".nodeset v(%s)=%g\n" $node [expr {[dict get $levels $node] * $vdd}]]
    }
    foreach node [lsort [dict keys $analog]] {
        append text [format ".nodeset v(%s)=%.6g\n" $node [dict get $analog $node]]
    }
    return $text
}
