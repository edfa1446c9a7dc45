#------------------------------------------------------------------------------
# kit.tcl
# SPICE netlists of kit cells from the kit's GDS
#------------------------------------------------------------------------------

# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/kit.tcl
# Magic opens extra command-line words as layouts, so the cells come in
# KIT_CELLS. KIT_GDS and KIT_OUTPUT override the kit's GDS and build/kit.
set root [file dirname [file dirname [file normalize [info script]]]]

proc setting {name default} {
    global env
    if {[info exists env($name)] && $env($name) ne ""} {return $env($name)}
    return $default
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# PIN names of one MACRO, in LEF order
proc lef_pins {lef cell} {
    set inside 0
    set pins   {}
    foreach line [split $lef \n] {
        if {!$inside} {
            set inside [expr {[regexp {^\s*MACRO\s+(\S+)\s*$} $line -> name] && $name eq $cell}]
        } elseif {[regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $cell} {
            return $pins
        } elseif {[regexp {^\s*PIN\s+(\S+)} $line -> pin] && $pin ni $pins} {
            lappend pins $pin
        }
    }
    if {$inside} {error "$cell has no END in the LEF"}
    error "$cell is not in the LEF"
}

# Devices Magic found in an .ext file
proc ext_devices {path} {
    return [regexp -all -line {^(device|fet) } [read_text $path]]
}

# Netlist lines with the subcircuit line joined from its continuations
proc netlist_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Netlist with the ports in LEF order and the subcircuit named after the cell
proc reordered {text cell pins devices} {
    set lines [netlist_lines $text]
    set index [lsearch -regexp $lines {^\.subckt }]
    if {$index < 0} {error "$cell: the netlist has no .subckt line"}
    set ports [lrange [lindex $lines $index] 2 end]

    foreach pin $pins {
        if {$pin ni $ports} {error "$cell: LEF pin $pin is not a port of the netlist"}
    }
    foreach port $ports {
        if {$port ni $pins} {error "$cell: netlist port $port is not a LEF pin"}
    }

    # The tie cell conb_1 holds two poly resistors and no transistor, so
    # a netlist fails only when it has no device at all
    set elements    [lsearch -all -regexp $lines {^X}]
    set transistors [lsearch -all -regexp $lines {^X.* sky130_fd_pr__[np]fet_\S+ }]
    if {![llength $elements]} {error "$cell: the netlist has no device"}
    if {[llength $elements] != $devices} {
        error "$cell: the netlist has [llength $elements] of the $devices devices Magic found"
    }

    lset lines $index ".subckt $cell [join $pins]"
    return [list [join $lines \n] [llength $elements] [llength $transistors]]
}

if {[catch {
    crashbackups stop
    drc off

    # Kit files
    set cells  [lsort -unique [setting KIT_CELLS ""]]
    set flow   [setting FLOW_HOME ""]
    set gds    [setting KIT_GDS [file join $flow platforms sky130hs gds sky130_fd_sc_hs.gds]]
    set lef    [file join $flow platforms sky130hs lef sky130_fd_sc_hs_merged.lef]
    set output [file normalize [setting KIT_OUTPUT [file join $root build kit]]]
    if {![llength $cells]} {error "no cells in KIT_CELLS"}
    if {$flow eq ""} {error "FLOW_HOME is not set"}
    foreach path [list $gds $lef] {
        if {![file isfile $path]} {error "no kit file $path"}
    }
    set lef [read_text $lef]
    foreach cell $cells {lef_pins $lef $cell}

    # Kit GDS, read only so that its cells keep the kit's layers
    gds readonly true
    gds read $gds
    foreach cell $cells {
        if {[cellname list exists $cell] eq 0} {error "$cell is not in the GDS $gds"}
    }

    set scratch [file join $output ext]
    file mkdir $scratch
    foreach cell $cells {
        set flat      ${cell}_flat
        set netlist   [file join $output $cell.spice]
        set extracted [file join $scratch $flat.spice]
        file delete $netlist $extracted [file join $scratch $flat.ext]

        # Flat copy of the cell
        load $cell
        select top cell
        expand
        flatten $flat
        load $flat
        select top cell

        # Extraction as in sign-off
        cd $scratch
        extract do local
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        extract no resistance
        extract do aliases
        extract all
        ext2spice -o $extracted
        cd $root

        # Ports in LEF order
        if {![file isfile $extracted]} {error "$cell: ext2spice wrote no netlist"}
        lassign [reordered [read_text $extracted] $cell [lef_pins $lef $cell] \
                     [ext_devices [file join $scratch $flat.ext]]] text devices transistors
        write_text $netlist $text
        puts "kit: $cell, $devices devices, $transistors transistors, $netlist"
    }
} problem]} {
    puts stderr "kit: $problem"
    exit 1
}
quit -noprompt
