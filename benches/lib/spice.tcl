# ngspice bench helpers

namespace eval spice {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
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
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        if {![regexp -line {^name = "([^"]+)"} $block -> found] || $found ne $name} {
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
    error "no corner named $name in $limits"
}

# Apply overrides such as wirex=2 to a corner
proc spice::override {corner settings} {
    foreach setting $settings {
        lassign [split $setting =] key value
        if {$value eq ""} {
            error "override '$setting' is not KEY=VALUE"
        }
        dict set corner $key $value
    }
    return $corner
}

# Run folder: signoff's own, else one per bench and corner under build/runs
proc spice::folder {bench corner} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set tag [dict get $corner name]
        if {[dict get $corner wirex] != 1} {
            append tag _wirex[dict get $corner wirex]
        }
        set folder [file join $root build runs $bench $tag]
    }
    file mkdir $folder
    return $folder
}

# Models, temperature and corner parameters
proc spice::header {corner} {
    if {[info exists ::env(SIGNOFF_HEADER)] && ![dict exists $corner own]} {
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
proc spice::run {folder name title body} {
    environment $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts $handle "* $title\n$body\n.end"
    close $handle
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [read [set handle [open $log]]]
    close $handle
    set problems {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such command|undefined parameter|unable to open|too (few|many) parameters} $line]} {
            lappend problems [string trim $line]
        }
    }
    if {[llength $problems]} {
        error "ngspice failed on $deck: [lindex $problems 0]"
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
