# ngspice bench helpers

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable override_keys {process vdd temp rscale cscale wirex}
    # CPU seconds of every ngspice run of this bench, by deck name
    variable cpu {}
    # failures of a block bench's own checks
    variable failures {}
}

# Corner of this run, from signoff's environment or the locked table
proc spice::corner {{name ""}} {
    variable root
    if {$name eq "" && [info exists ::env(SIGNOFF_CORNER)]} {
        set corner [dict create name $::env(SIGNOFF_CORNER) process $::env(SIGNOFF_PROCESS) \
            vdd $::env(SIGNOFF_VDD) temp $::env(SIGNOFF_TEMP)]
        foreach param {rscale cscale wirex} {
            dict set corner $param $::env(SIGNOFF_[string toupper $param])
        }
        return $corner
    }
    if {$name eq ""} {
        set name tt
    }
    set limits [file join $root signoff amamode.limits.toml]
    set text [read [set handle [open $limits]]]
    close $handle
    set names {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name = "([^"]+)"} $block -> found]} {
            continue
        }
        lappend names $found
        if {$found ne $name} {
            continue
        }
        regexp -line {^process = "(\w+)"} $block -> process
        regexp -line {^vdd = ([0-9.]+)} $block -> vdd
        regexp -line {^temp = (-?[0-9.]+)} $block -> temp
        set corner [dict create name $name process $process vdd $vdd temp $temp]
        foreach param {rscale cscale wirex} {
            if {![regexp "$param = (\[0-9.\]+)" $block -> value]} {
                error "corner $name has no $param in $limits"
            }
            dict set corner $param $value
        }
        return $corner
    }
    error "no corner named '$name' (corners: [join $names {, }])"
}

# Apply overrides such as wirex=2 to a corner; a key or value of the wrong kind is an error
proc spice::override {corner settings} {
    variable override_keys
    foreach setting $settings {
        if {![regexp {^([^=]*)=(.*)$} $setting -> key value]} {
            error "override '$setting' is not KEY=VALUE (keys: [join $override_keys {, }])"
        }
        if {$key ni $override_keys} {
            error "override '$setting' has an unknown key '$key' (keys: [join $override_keys {, }])"
        }
        if {$value eq ""} {
            error "override '$setting' has no value"
        }
        check_value $key $value
        dict set corner $key $value
        dict set corner overrides $key $value
    }
    return $corner
}

# Value of one override key, checked for its kind and range
proc spice::check_value {key value} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {$key eq "process"} {
        if {$value ni {tt ss ff}} {
            error "override 'process=$value' must be tt, ss or ff"
        }
        return
    }
    if {![regexp $number $value]} {
        error "override '$key=$value' is not a number"
    }
    set limits {vdd {0.3 1.0 V} temp {-55 150 C} rscale {0.5 2.0 {}} cscale {0.5 2.0 {}} wirex {0 10 {}}}
    lassign [dict get $limits $key] low high unit
    if {$value < $low || $value > $high} {
        error "override '$key=$value' is outside $low to $high[expr {$unit eq "" ? "" : " $unit"}]"
    }
}

# Corner of a bench from its command line: an optional corner name, then KEY=VALUE overrides
# Anything else ends the bench with one line and exit code 2, before any simulation.
proc spice::arguments {words} {
    set bench [file rootname [file tail $::argv0]]
    if {[catch {
        set name ""
        set settings {}
        foreach word $words {
            if {[string first = $word] >= 0} {
                lappend settings $word
            } elseif {[llength $settings]} {
                error "'$word' follows the overrides; give the corner first, then KEY=VALUE overrides"
            } elseif {$name ne ""} {
                variable override_keys
                error "'$word' is not a KEY=VALUE override (keys: [join $override_keys {, }])"
            } else {
                set name $word
            }
        }
        set corner [override [corner $name] $settings]
    } message]} {
        puts stderr "$bench: $message"
        exit 2
    }
    return $corner
}

# Command-line words that give another bench the same corner and overrides
# Every setting that differs from the named corner's row is passed, so a corner that signoff
# gives through its environment (wirex 2, say) reaches the other bench as well.
proc spice::words {corner} {
    variable override_keys
    set name [dict get $corner name]
    set named [corner $name]
    set words [list $name]
    foreach key $override_keys {
        set value [dict get $corner $key]
        if {$key eq "process" ? $value ne [dict get $named $key] : $value != [dict get $named $key]} {
            lappend words $key=$value
        }
    }
    return $words
}

# Run folder: signoff's own, else one per bench and corner under build/runs
# Every override given is part of the folder's name, so a crossed corner never writes into the
# named corner's folder.
proc spice::folder_name {bench corner} {
    variable root
    variable override_keys
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    set tag [dict get $corner name]
    set given [expr {[dict exists $corner overrides] ? [dict get $corner overrides] : {}}]
    foreach key $override_keys {
        if {[dict exists $given $key]} {
            append tag _$key[dict get $given $key]
        } elseif {$key eq "wirex" && [dict get $corner wirex] != 1} {
            append tag _wirex[dict get $corner wirex]
        }
    }
    return [file join $root build runs $bench $tag]
}

# Run folder, made if it is not there
proc spice::folder {bench corner} {
    set folder [folder_name $bench $corner]
    file mkdir $folder
    return $folder
}

# Models, temperature and corner parameters
proc spice::header {corner} {
    # signoff's header carries its own models and temperature, so a changed process or temperature
    # takes the bench's own header
    set own [expr {[dict exists $corner own] || ![info exists ::env(SIGNOFF_HEADER)]}]
    if {!$own && ([dict get $corner process] ne $::env(SIGNOFF_PROCESS) || [dict get $corner temp] != $::env(SIGNOFF_TEMP))} {
        set own 1
    }
    if {!$own} {
        set text ".include \"$::env(SIGNOFF_HEADER)\"\n"
        # overrides made by the bench itself come after signoff's header
        foreach param {vdd rscale cscale wirex} {
            set given [expr {$param eq "vdd" ? $::env(SIGNOFF_VDD) : $::env(SIGNOFF_[string toupper $param])}]
            if {[dict get $corner $param] != $given} {
                append text ".param $param=[dict get $corner $param]\n"
            }
        }
        return $text
    }
    set process [string toupper [dict get $corner process]]
    set text ".include $::env(PDK_ROOT)/asap7/models/ngspice/7nm_$process.pm\n"
    append text ".option seed=1\n.temp [dict get $corner temp]\n"
    foreach param {vdd rscale cscale wirex} {
        append text ".param $param=[dict get $corner $param]\n"
    }
    return $text
}

# Every block of cells/, as signoff lists them, or the files themselves
proc spice::cells {} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST)]} {
        return ".include \"$::env(SIGNOFF_NETLIST)\"\n"
    }
    set text ""
    foreach path [lsort [glob -directory [file join $root cells] *.sp]] {
        append text ".include \"$path\"\n"
    }
    return $text
}

# Start-up file for a run folder outside signoff
proc spice::environment {folder} {
    if {[info exists ::env(SPICE_USERINIT_DIR)]} {
        return
    }
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    puts $handle "osdi $::env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
    close $handle
    set ::env(SPICE_USERINIT_DIR) $folder
}

# Write a deck, run ngspice in batch and return its log; any error is fatal
# ngspice tries a transient with held sources of its own, silently, when Newton, gmin and source
# stepping fail. -held says what such an operating point gets: a printed note (note, the
# default), an error (refuse), or nothing, where the deck asks for it (allow).
proc spice::run {folder name title body args} {
    variable cpu
    array set option {-held note}
    array set option $args
    environment $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]

    # report ngspice's own CPU time of the run just before its end mark
    set end [string last "echo bench done" $body]
    if {$end >= 0 && ![regexp {\nrusage} $body]} {
        set body "[string range $body 0 [expr {$end - 1}]]rusage time\n[string range $body $end end]"
    }
    set handle [open $deck w]
    puts $handle "* $title\n$body\n.end"
    close $handle
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [read [set handle [open $log]]]
    close $handle
    set seconds 0
    foreach {-> value} [regexp -all -inline -line {^Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text] {
        set seconds $value
    }
    dict set cpu $name $seconds
    puts "ngspice: $name took [format %.1f $seconds] CPU-s"

    set problems {}
    set held 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|undefined parameter|unable to open|too (few|many) parameters|could not be simulated} $line]} {
            lappend problems [string trim $line]
        }
        if {[regexp -nocase {transient op started} $line]} {
            switch -- $option(-held) {
                refuse {lappend problems "the operating point came from ngspice's own held transient"}
                note {incr held}
            }
        }
    }
    if {[llength $problems]} {
        error "ngspice failed on $deck: [lindex $problems 0]"
    }
    if {$held} {
        puts "note: $held operating points of $name came from ngspice's own held transient, not from Newton"
    }
    if {$status && ![string match *CHILDSTATUS* $::errorCode] && $message ne ""} {
        puts stderr "ngspice: $message"
    }
    # the kit's models can abort with exit code 0, so every deck must end with 'echo bench done'
    if {![regexp -line {^bench done$} $text]} {
        error "ngspice did not finish $deck; see $log"
    }
    return $text
}

# CPU seconds of this bench's ngspice runs so far, and of those named by a pattern
proc spice::cpu_seconds {{pattern *}} {
    variable cpu
    set total 0
    dict for {name seconds} $cpu {
        if {[string match $pattern $name]} {
            set total [expr {$total + $seconds}]
        }
    }
    return $total
}

# Node voltages of a solution file of .ic lines, as wrnodev writes them
# Device-internal nodes are left out, because Newton finds them from the nodes around them.
proc spice::read_solution {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\.ic v\(([^)#]+)\) = (\S+)$} $line -> node value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "garbled value for $node in $path: $value"
            }
            dict set values $node $value
        }
    }
    if {![dict size $values]} {
        error "no node voltages in $path"
    }
    return $values
}

# Nodeset lines of a solution file
proc spice::read_nodesets {path} {
    return [nodesets [read_solution $path]]
}

# Nodeset lines from a dict of node and voltage
proc spice::nodesets {values} {
    set lines {}
    dict for {node value} $values {
        lappend lines ".nodeset v($node)=$value"
    }
    return [join $lines \n]
}

# Initial conditions from a dict of node and voltage
# Without uic, ngspice holds these nodes at their values while it solves the transient's starting
# point, which then also gives the inductor currents, and releases them at the first step.
proc spice::initial_conditions {values} {
    set lines {}
    dict for {node value} $values {
        lappend lines ".ic v($node)=$value"
    }
    return [join $lines \n]
}

# Operating point by Newton from the deck's nodesets
# The deck's body holds the circuit and its nodesets, and no analysis. With -stepping 1, ngspice
# may also step gmin and the sources after Newton, each a bounded count of steps. -shunt R puts R
# from every node to ground for this solve alone, which lets Newton settle nodes held only by
# leakage. The transient operating point that ngspice tries last of all by default is always
# switched off, because it returns whatever state its fixed time reaches, and no held transient
# stands behind Newton. The solution is written to NAME.ic and returned with the way it was found.
proc spice::operating_point {folder name title body args} {
    array set option {-stepping 0 -shunt 0}
    array set option $args
    if {$option(-shunt) > 0} {
        append body "\n.options rshunt=$option(-shunt)\n"
    }
    set solution [file join $folder $name.ic]
    set steps [expr {$option(-stepping) ? "1 1" : "0 0"}]
    set control ".control\noptran 1 $steps 0 1n 0\nop\nwrnodev $solution\n"
    append control "echo bench done\n.endc\n"
    if {[catch {run $folder $name $title "$body\n$control" -held refuse} log]} {
        error "no operating point for $name by Newton: $log"
    }
    set method Newton
    if {[regexp -nocase {gmin stepping completed} $log]} {
        set method "gmin stepping"
    } elseif {[regexp {Source stepping completed} $log]} {
        set method "source stepping"
    }
    return [dict create method $method cpu [dict get $spice::cpu $name] path $solution log $log]
}

# Values printed as 'name = number', perhaps with a note after it; a missing or failed one is fatal
proc spice::values {text names} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s.*)?$} $line -> key value] && [string is double -strict $value]} {
            dict set found [string tolower $key] $value
        }
    }
    foreach name $names {
        if {![dict exists $found [string tolower $name]]} {
            error "no value for '$name' in the ngspice log"
        }
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {meas\S*\s+\S+\s+(\S+).*failed} $line -> name] && [lsearch -nocase $names $name] >= 0} {
            error "measure $name failed"
        }
    }
    return $found
}

# Print a figure the way signoff reads it
proc spice::figure {name value {note ""}} {
    set line [format "%s = %.6g" $name $value]
    if {$note ne ""} {
        append line "   ($note)"
    }
    puts $line
}

# Print a failed check of a block bench and keep it for the summary
proc spice::fail {text} {
    variable failures
    lappend failures $text
    puts "FAIL: $text"
}

# Summary line of a block bench, and a non-zero exit when a check failed
proc spice::finish {bench corner} {
    variable failures
    set name [dict get $corner name]
    if {[llength $failures]} {
        puts "$bench: [llength $failures] failures at $name"
        exit 1
    }
    puts "$bench: passed at $name"
}

# Settings of each bit's decoder, as the receiver bundle gives them
proc spice::decoder_settings {} {
    variable root
    set handle [open [file join $root cells levels rx_bundle.sp]]
    set text [read $handle]
    close $handle
    set settings {}
    foreach bit {0 1 2 3} {
        if {![regexp -line "^Xdec$bit .* rx_decoder(.*)\$" $text -> values]} {
            error "rx_bundle has no decoder for bit $bit"
        }
        lappend settings [string trim $values]
    }
    return $settings
}
