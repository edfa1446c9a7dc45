#------------------------------------------------------------------------------
# retention_hand.tcl
# Hand retention time of one node
#------------------------------------------------------------------------------

# tclsh benches/retention_hand.tcl -dir FOLDER [-netlist PATTERN]

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval hand {
    variable self [file normalize [info script]]

    # y of tspc_hs__nlatch_1 storing Q = 1 with CLK stopped low: y floats low
    # and leaks up through the PMOS gated by x, which D = 1 holds at VDD
    variable cell    tspc_hs__nlatch_1
    variable node    y
    variable gate    x
    variable corner  ff
    variable temp    125
    variable levels  {D 1 CLK 0}
    variable move    0.30

    # Drain of the off device at the middle of the move from ground to
    # 0.3 VDD. Its current falls nearly exponentially as y rises, and the
    # middle value lies within a few per cent of the harmonic mean over the
    # move, which is what sets the time.
    variable bias    0.15

    # Largest ratio of bench to hand time, either way, that agrees. Below
    # the square root of 2, a doubled or halved figure always falls outside.
    variable tolerance 1.4
}

#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

# Devices {name drain gate source bulk model parameters} and wiring
# capacitors {first second farads} of a cell's extracted subcircuit
proc hand::read_cell {netlist cell} {
    if {![file exists $netlist]} {error "hand: no netlist $netlist"}
    set channel [open $netlist]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    if {![regexp -nocase "\\n\\.subckt\\s+$cell\\s+(\[^\\n\]*)\\n(.*?)\\n\\.ends" \n$text -> ports body]} {
        error "hand: $netlist holds no subcircuit $cell"
    }
    set devices {}
    set capacitors {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        switch -glob -nocase -- [lindex $words 0] {
            X* {
                if {[llength $words] < 6} {error "hand: cannot read the device line \"$line\""}
                set parameters [dict create]
                foreach word [lrange $words 6 end] {
                    if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![string is double -strict $value]} {
                        error "hand: cannot read \"$word\" of the device line \"$line\""
                    }
                    dict set parameters [string tolower $key] $value
                }
                lappend devices [list {*}[lrange $words 0 5] $parameters]
            }
            C* {
                if {[llength $words] != 4 || ![string is double -strict [lindex $words 3]]} {
                    error "hand: cannot read the capacitor line \"$line\""
                }
                lappend capacitors [lrange $words 1 3]
            }
            default {
                error "hand: the line \"$line\" is neither a device nor a capacitor"
            }
        }
    }
    return [list [regexp -all -inline {\S+} $ports] $devices $capacitors]
}

# The floating node: the node itself and every node that an NMOS gated by
# the high gate joins to it
proc hand::node_set {devices node gate} {
    set nodes [list $node]
    foreach device $devices {
        lassign $device - drain device_gate source - model
        if {$device_gate ne $gate || ![string match *nfet* $model]} continue
        if {$drain eq $node} {lappend nodes $source}
        if {$source eq $node} {lappend nodes $drain}
    }
    return [lsort -unique $nodes]
}

# The PMOS between the node and the supply, gated by the high gate
proc hand::off_device {devices node gate} {
    set found {}
    foreach device $devices {
        lassign $device - drain device_gate source - model
        if {$device_gate eq $gate && [string match *pfet* $model]
                && ([list $drain $source] eq [list $node VPWR] || [list $drain $source] eq [list VPWR $node])} {
            lappend found $device
        }
    }
    if {[llength $found] != 1} {
        error "hand: [llength $found] PMOS between $node and VPWR gated by $gate, not one"
    }
    return [lindex $found 0]
}

# Wiring capacitance from the node set to every other net
proc hand::wiring {capacitors nodes} {
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second value
        if {($first in $nodes) != ($second in $nodes)} {
            set total [expr {$total + $value}]
        }
    }
    return $total
}

#------------------------------------------------------------------------------
# Operating point
#------------------------------------------------------------------------------

proc hand::top_node {ports levels name} {
    switch -- $name {
        VPWR - VPB {return vpwr}
        VGND - VNB {return 0}
    }
    if {[dict exists $levels $name]} {return pin_[string tolower $name]}
    return [string tolower $name]
}

proc hand::instance_line {device nodes} {
    lassign $device name drain gate source bulk model parameters
    set words [list $name {*}$nodes $model]
    dict for {key value} $parameters {lappend words $key=$value}
    return [join $words]
}

# Model device of an instance line, as ngspice names it
proc hand::model_device {name model} {
    return "@m.[string tolower $name].m$model"
}

# Terms of the node capacitance, read from ngspice's operating point of each
# device: the junction and overlap capacitance of each terminal on the node
# set, the whole gate capacitance of each gate on it, and the gate
# capacitance of an on device whose both ends are on it, seen from its
# channel. The channel charge of off devices is left out.
proc hand::terms {devices nodes} {
    set terms {}
    foreach device $devices {
        lassign $device name drain gate source - model
        set parameters {}
        if {$gate in $nodes} {lappend parameters cgg cgso cgdo cgbo}
        if {$drain in $nodes} {lappend parameters capbd cgdo}
        if {$source in $nodes} {lappend parameters capbs cgso}
        if {$drain in $nodes && $source in $nodes} {lappend parameters cgg}
        if {[llength $parameters]} {
            lappend terms [list $name [model_device $name $model] $parameters]
        }
    }
    return $terms
}

# Deck of the cell's devices at the held state with the node forced to the
# bias, and a copy of the off device alone with its drain at the bias
proc hand::deck {settings ports devices off} {
    variable cell
    variable levels
    variable node
    variable gate
    variable bias
    set vdd [dict get $settings vdd]
    set lines [list "vvpwr vpwr 0 {vdd}" "vnode [string tolower $node] 0 [expr {$bias * $vdd}]"]
    dict for {pin level} $levels {
        lappend lines "vpin_[string tolower $pin] pin_[string tolower $pin] 0 [expr {$level * $vdd}]"
    }
    foreach device $devices {
        set nodes [lmap terminal [lrange $device 1 4] {top_node $ports $levels $terminal}]
        lappend lines [instance_line $device $nodes]
    }

    lappend lines "voff_drain off_drain 0 [expr {$bias * $vdd}]" "voff_gate off_gate 0 {vdd}"
    set nodes {}
    foreach terminal [lrange $off 1 4] {
        lappend nodes [expr {$terminal eq $node ? "off_drain" : $terminal eq $gate ? "off_gate" : "vpwr"}]
    }
    lappend lines [instance_line [lreplace $off 0 0 xoff] $nodes]
    return [bench::deck $settings "hand retention of $node in $cell" $lines]
}

# Values of ngspice print lines "name = value"
proc hand::printed {session names} {
    set values {}
    foreach name $names {
        set lines [ngspice::command $session "print $name"]
        set found {}
        foreach line $lines {
            if {[regexp {=\s*(\S+)\s*$} $line -> value]} {set found $value}
        }
        if {![string is double -strict $found]} {
            error "hand: ngspice printed no number for $name"
        }
        lappend values $found
    }
    return $values
}

#------------------------------------------------------------------------------
# Calculation
#------------------------------------------------------------------------------

# Hand figures as a dict: off current, node capacitance with its parts, and
# the time to move 0.3 VDD
proc hand::calculate {settings} {
    variable cell
    variable node
    variable gate
    variable move
    set netlist [dict get $settings netlist]
    lassign [read_cell $netlist $cell] ports devices capacitors
    set nodes [node_set $devices $node $gate]
    set off [off_device $devices $node $gate]
    set vdd [dict get $settings vdd]

    set folder [file join [dict get $settings dir] hand]
    set session [ngspice::start $folder [deck $settings $ports $devices $off]]
    try {
        ngspice::command $session op
        set current [expr {abs([lindex [printed $session {i(voff_drain)}] 0])}]
        set device_total 0.0
        set parts {}
        foreach term [terms $devices $nodes] {
            lassign $term name path parameters
            set values [printed $session [lmap parameter $parameters {set _ "$path\[$parameter\]"}]]
            set sum 0.0
            foreach value $values {set sum [expr {$sum + $value}]}
            lappend parts $name $sum
            set device_total [expr {$device_total + $sum}]
        }
    } finally {
        ngspice::stop $session
    }
    if {$current <= 0} {error "hand: the off device carries no current"}

    set wire [wiring $capacitors $nodes]
    set capacitance [expr {$wire + $device_total}]
    set time [expr {$capacitance * $move * $vdd / $current}]
    return [dict create nodes $nodes off [lindex $off 0] current $current wiring $wire \
        devices $device_total parts $parts capacitance $capacitance time $time]
}

# Whether a bench time agrees with the hand time within the tolerance ratio
proc hand::agrees {hand_time bench_time {tolerance {}}} {
    if {$tolerance eq ""} {set tolerance $hand::tolerance}
    foreach value [list $hand_time $bench_time] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "hand: $value is no time to compare"
        }
    }
    set ratio [expr {double($bench_time) / $hand_time}]
    return [expr {$ratio <= $tolerance && $ratio >= 1.0 / $tolerance}]
}

proc hand::main {arguments} {
    variable corner
    variable temp
    variable cell
    set options [list -corner $corner -temp $temp]
    foreach {word value} $arguments {
        if {$word ni {-dir -netlist}} {error "hand: unknown option $word"}
        lappend options $word $value
    }
    set settings [bench::settings $options [list $cell]]
    set result [calculate $settings]
    bench::figure i_off_na [expr {[dict get $result current] * 1e9}]
    bench::figure wiring_ff [expr {[dict get $result wiring] * 1e15}]
    dict for {name value} [dict get $result parts] {
        bench::figure [string tolower $name]_ff [expr {$value * 1e15}]
    }
    bench::figure c_node_ff [expr {[dict get $result capacitance] * 1e15}]
    bench::figure time_ns [expr {[dict get $result time] * 1e9}]
}

if {[info exists argv0] && [file normalize $argv0] eq $hand::self} {
    if {[catch {hand::main $argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
