#------------------------------------------------------------------------------
# common.tcl
# Run settings and decks of the margin benches
#------------------------------------------------------------------------------

set bench_folder [file dirname [file normalize [info script]]]
source [file join [file dirname $bench_folder] scripts characterise.tcl]

namespace eval bench {
    variable root [file dirname $::bench_folder]
}

# Settings of one run as a dict: header, netlist, dir, corner, vdd and temp.
# Under signoff they come from its environment. Outside it the options
# -corner, -temp and -dir are given, and the header and the netlist of the
# cells are written into the run folder from the kit's models and
# build/extracted.
proc bench::settings {arguments cells} {
    variable root
    if {[info exists ::env(SIGNOFF_HEADER)]} {
        foreach key {header netlist dir corner vdd temp} {
            set name SIGNOFF_[string toupper $key]
            if {![info exists ::env($name)] || $::env($name) eq ""} {
                error "bench: signoff set SIGNOFF_HEADER but not $name"
            }
            dict set settings $key $::env($name)
        }
        return $settings
    }

    set options [dict create -corner "" -temp "" -dir "" -netlist [file join $root build extracted "{cell}.spice"]]
    foreach {word value} $arguments {
        if {![dict exists $options $word]} {
            error "bench: unknown option $word"
        }
        dict set options $word $value
    }
    foreach word {-corner -temp -dir} {
        if {[dict get $options $word] eq ""} {
            error "bench: $word is needed outside signoff"
        }
    }
    set corner [dict get $options -corner]
    if {![dict exists $char::corners $corner]} {
        error "bench: unknown corner $corner"
    }
    set temp [dict get $options -temp]
    if {![string is double -strict $temp]} {
        error "bench: temperature $temp is not a number"
    }
    set dir [file normalize [dict get $options -dir]]
    file mkdir $dir
    set vdd [dict get $char::corners $corner vdd]

    set header [file join $dir header.spice]
    set channel [open $header w]
    puts $channel "* $corner at $temp C"
    puts $channel [join [char::models [dict get $char::corners $corner process]] \n]
    puts $channel ".temp $temp"
    puts $channel ".param vdd=$vdd"
    close $channel

    set netlist [file join $dir cells.spice]
    set channel [open $netlist w]
    foreach cell $cells {
        set path [string map [list \{cell\} $cell] [dict get $options -netlist]]
        if {![file exists $path]} {
            close $channel
            error "bench: no netlist $path"
        }
        set source [open $path]
        puts $channel [read $source]
        close $source
    }
    close $channel

    return [dict create header $header netlist $netlist dir $dir corner $corner vdd $vdd temp $temp]
}

# Deck text of a bench: the header, the cells and the circuit lines
proc bench::deck {settings title lines} {
    return [join [list "* $title" \
        ".include \"[dict get $settings header]\"" \
        ".include \"[dict get $settings netlist]\"" \
        ".option method=gear reltol=1e-3 trtol=0.05" \
        {*}$lines \
        ".end"] \n]
}

# Figure line as signoff reads it
proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Problems of later results against committed ones, both dicts from a key
# to a value: keys found on one side only, and values that the command
# prefix differs finds apart (it returns a description, or "" when they
# agree)
proc bench::differences {committed later report differs} {
    set problems {}
    dict for {key value} $later {
        if {![dict exists $committed $key]} {
            lappend problems "[join $key] is not in $report"
            continue
        }
        set problem [{*}$differs [dict get $committed $key] $value]
        if {$problem ne ""} {
            lappend problems "[join $key]: $problem in $report"
        }
    }
    dict for {key value} $committed {
        if {![dict exists $later $key]} {
            lappend problems "[join $key] of $report is in no results file"
        }
    }
    return $problems
}

# Command line of a bench script: -report OUT RESULTS..., -compare REPORT
# RESULTS..., or a run, each a procedure of the bench's namespace. A script
# run by tclsh exits non-zero with the problem on stderr.
proc bench::dispatch {space arguments} {
    switch -- [lindex $arguments 0] {
        -report {
            ${space}::report [lindex $arguments 1] [lrange $arguments 2 end]
        }
        -compare {
            ${space}::compare [lindex $arguments 1] [lrange $arguments 2 end]
        }
        default {
            ${space}::run $arguments
        }
    }
}

proc bench::entry {space self} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne $self} return
    if {[catch {dispatch $space $::argv} problem]} {
        puts stderr $problem
        exit 1
    }
}

# Instance line of a cell from its port list, the supplies on vpwr and 0
# and every other port connected by name
proc bench::instance {ports name cell connections} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VPWR - VPB {lappend nodes vpwr}
            VGND - VNB {lappend nodes 0}
            default {
                if {![dict exists $connections $port]} {
                    error "bench: $cell has a port $port that the bench does not connect"
                }
                lappend nodes [dict get $connections $port]
            }
        }
    }
    return "$name $nodes $cell"
}
