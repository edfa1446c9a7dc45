#------------------------------------------------------------------------------
# figures.tcl
# Datasheet figures of each cell, read from Liberty
#------------------------------------------------------------------------------

# tclsh scripts/figures.tcl LIB [-before LIB]
# tclsh scripts/figures.tcl -table LIB ...
# tclsh scripts/figures.tcl -first LIB CELL PIN TIMING_TYPE TABLE

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval figures {
    # Table point of the datasheet: input slew and load of a delay, data and
    # clock slew of a constraint (ns, pF)
    variable delay_slew      0.04
    variable delay_load      0.007
    variable data_slew       0.15
    variable clock_slew      0.1

    variable columns {area clk_q_rise clk_q_fall setup hold c_data c_clock leakage}

    proc fail {message} {
        return -code error -errorcode FIGURES "figures: $message"
    }
}

# Larger of the values of the named tables of a timing group, or {} if the
# group has none of them
proc figures::largest {timing library names x y} {
    set found {}
    foreach name $names {
        foreach table [liberty::groups $timing $name] {
            set value [liberty::lookup [liberty::table $table $library] $x $y]
            if {$found eq "" || $value > $found} {
                set found $value
            }
        }
    }
    return $found
}

# Pins of a cell by direction
proc figures::pins {cell direction} {
    set result {}
    foreach pin [liberty::groups $cell pin] {
        if {[liberty::attribute $pin direction ""] eq $direction} {
            lappend result $pin
        }
    }
    return $result
}

# Figures of one cell as a dict: area in um2, clock-to-Q and the largest
# setup and hold in ps, the first data pin's and the clock's capacitance in
# fF, the mean leakage in nW
proc figures::cell {library cell} {
    variable delay_slew
    variable delay_load
    variable data_slew
    variable clock_slew
    set name [join [dict get $cell name]]
    set scale [expr {[liberty::ns_factor $library] * 1000.0}]
    set result [dict create area [liberty::attribute $cell area]]

    set clock ""
    set data ""
    foreach pin [pins $cell input] {
        if {[liberty::attribute $pin clock false] eq "true"} {
            set clock $pin
        } elseif {$data eq ""} {
            set data $pin
        }
    }
    if {$clock eq "" || $data eq ""} {
        fail "$name has no clock pin and data pin"
    }

    # Clock to Q
    set edges {}
    foreach pin [pins $cell output] {
        foreach timing [liberty::groups $pin timing] {
            set type [liberty::attribute $timing timing_type combinational]
            if {[liberty::attribute $timing related_pin] ne [join [dict get $clock name]]
                    || $type ni {rising_edge falling_edge}} continue
            foreach edge {rise fall} {
                set value [largest $timing $library cell_$edge $delay_slew $delay_load]
                if {$value ne ""} {dict set edges $edge [expr {$value * $scale}]}
            }
        }
    }
    foreach edge {rise fall} {
        if {![dict exists $edges $edge]} {
            fail "$name has no clock-to-Q $edge table"
        }
        dict set result clk_q_$edge [dict get $edges $edge]
    }

    # Largest setup and hold over every constrained pin and edge
    foreach kind {setup hold} {
        set found {}
        foreach pin [pins $cell input] {
            foreach timing [liberty::groups $pin timing] {
                if {![string match ${kind}_* [liberty::attribute $timing timing_type ""]]} continue
                set value [largest $timing $library {rise_constraint fall_constraint} $data_slew $clock_slew]
                if {$value ne "" && ($found eq "" || $value > $found)} {
                    set found $value
                }
            }
        }
        if {$found eq ""} {
            fail "$name has no $kind constraint"
        }
        dict set result $kind [expr {$found * $scale}]
    }

    dict set result c_data  [expr {[liberty::attribute $data capacitance] * 1000.0}]
    dict set result c_clock [expr {[liberty::attribute $clock capacitance] * 1000.0}]
    dict set result leakage [liberty::attribute $cell cell_leakage_power]
    return $result
}

# Figures of every cell of a library file, by cell name
proc figures::library {path} {
    set library [liberty::read $path]
    set result [dict create]
    foreach cell [liberty::cells $library] {
        dict set result [join [dict get $cell name]] [cell $library $cell]
    }
    if {![dict size $result]} {
        fail "$path holds no cell"
    }
    return $result
}

# Table lines of a library's figures, and of the change from a library
# before, where one is given
proc figures::report {path {before ""}} {
    variable columns
    set now [library $path]
    set lines [list [format "%-24s %-11s %10s" Cell Figure Value]]
    if {$before ne ""} {
        set old [library $before]
        set lines [list [format "%-24s %-11s %10s %10s %8s" Cell Figure Before After Change]]
    }
    dict for {cell values} $now {
        foreach column $columns {
            set value [dict get $values $column]
            if {$before eq ""} {
                lappend lines [format "%-24s %-11s %10.4g" $cell $column $value]
                continue
            }
            if {![dict exists $old $cell]} {
                fail "$before has no cell $cell"
            }
            set was [dict get $old $cell $column]
            set change [expr {$was == 0 ? "" : [format "%+.1f %%" [expr {100.0 * ($value - $was) / abs($was)}]]}]
            lappend lines [format "%-24s %-11s %10.4g %10.4g %8s" $cell $column $was $value $change]
        }
    }
    return $lines
}

# Rows of the datasheet's figure table, one per cell and Liberty file, the
# corner taken from the library name
proc figures::table {paths} {
    set lines {}
    foreach path $paths {
        if {![regexp {__([a-z]+)_} [file tail $path] -> corner]} {
            fail "$path has no corner in its name"
        }
        dict for {cell values} [library $path] {
            set row [format "%-24s %-7s" $cell $corner]
            foreach column {clk_q_rise clk_q_fall setup hold} width {11 11 6 7} {
                append row [format " %-${width}.0f" [dict get $values $column]]
            }
            set leakage [dict get $values leakage]
            append row [format " %-7.2f %-7.2f %s" [dict get $values c_data] [dict get $values c_clock] \
                [format [expr {$leakage >= 100 ? "%.0f" : "%.3g"}] $leakage]]
            lappend lines $row
        }
    }
    return $lines
}

# One timing table of a pin, read with liberty::table, and the library's
# factor from its time unit to ns
proc figures::pin_table {path cell_name pin type kind} {
    if {![file exists $path]} {fail "no Liberty file $path"}
    set library [liberty::read $path]
    set pins [liberty::groups [liberty::cell $library $cell_name] pin $pin]
    if {[llength $pins] != 1} {fail "$cell_name in $path has no pin $pin"}
    set found {}
    foreach timing [liberty::groups [lindex $pins 0] timing] {
        if {[liberty::attribute $timing timing_type ""] eq $type} {lappend found $timing}
    }
    if {[llength $found] != 1} {fail "pin $pin of $cell_name has [llength $found] timing groups of type $type"}
    set tables [liberty::groups [lindex $found 0] $kind]
    if {[llength $tables] != 1} {fail "the $type group of pin $pin of $cell_name has no single $kind table"}
    return [list [liberty::table [lindex $tables 0] $library] [liberty::ns_factor $library]]
}

# Value in ps of a timing table of a pin at its first grid point
proc figures::first {path cell_name pin type kind} {
    lassign [pin_table $path $cell_name $pin $type $kind] table factor
    set value [lindex [dict get $table values] 0 0]
    if {![string is double -strict $value]} {fail "the $kind table of pin $pin of $cell_name starts with $value"}
    return [format %.1f [expr {$value * $factor * 1e3}]]
}

proc figures::main {arguments} {
    set before ""
    set as_table 0
    set paths {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {$word eq "-before"} {
            if {![llength $arguments]} {fail "-before needs a Liberty file"}
            set arguments [lassign $arguments before]
        } elseif {$word eq "-table"} {
            set as_table 1
        } elseif {$word eq "-first"} {
            if {[llength $arguments] != 5} {fail "-first needs a Liberty file, a cell, a pin, a timing type and a table"}
            puts [first {*}$arguments]
            return
        } else {
            lappend paths $word
        }
    }
    if {$as_table} {
        if {![llength $paths]} {fail "give the Liberty files of the table"}
        puts [join [table $paths] \n]
        return
    }
    if {[llength $paths] != 1} {
        fail "give one Liberty file"
    }
    puts [join [report [lindex $paths 0] $before] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {figures::main $argv} problem]} {
        puts stderr $problem
        exit 1
    }
}
