#------------------------------------------------------------------------------
# max_transition.tcl
# CLK max_transition of each cell from the clock race margins
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] liberty.tcl]

namespace eval max_transition {

    variable corners {tt ss ff}
    variable states  {raced bound floor}

    # Two values closer than this, in ns, are the same figure
    variable tolerance 1e-6

    proc fail {message} {
        return -code error -errorcode MAX_TRANSITION "max_transition: $message"
    }

    #--------------------------------------------------------------------------
    # Clock race report
    #--------------------------------------------------------------------------

    # Fields of one margin line: cell, corner, temperature, slew in ns and state
    proc parse_line {line where} {
        variable corners
        variable states
        set pattern {^margin ([A-Za-z_][A-Za-z0-9_]*) (\S+) (-?[0-9]+) ([0-9]+(?:\.[0-9]+)?) (\S+)$}
        if {![regexp $pattern $line -> cell corner temperature slew state]} {
            fail "$where is not \"margin CELL CORNER TEMP SLEW_NS STATE\": \"$line\""
        }
        if {$corner ni $corners} {
            fail "$where names the corner \"$corner\", not one of [join $corners {, }]"
        }
        if {$state ni $states} {
            fail "$where has the state \"$state\", not one of [join $states {, }]"
        }
        if {$state eq "floor" && $slew != 0} {
            fail "$where raced at the search's floor but gives a slew of $slew ns, not 0"
        }
        return [list $cell $corner [scan $temperature %d] $slew $state]
    }

    # Slew in ns rounded down to the ps, as three decimals. The small offset
    # keeps a decimal such as 0.412 from falling to 0.411 in binary.
    proc round_down {slew} {
        return [format %.3f [expr {floor($slew * 1000.0 + 1e-6) / 1000.0}]]
    }

    # Least margin of each cell, as cell -> slew in ns to the ps
    proc read_report {path} {
        if {[catch {open $path} channel]} {
            fail "cannot read the clock race report $path"
        }
        set text [read $channel]
        close $channel

        # Margin lines
        set points [dict create]
        set number 0
        foreach line [split $text \n] {
            incr number
            if {![regexp {^\s*margin\M} $line]} continue
            lassign [parse_line $line "$path:$number"] cell corner temperature slew
            set point [list $corner $temperature]
            if {[dict exists $points $cell $point]} {
                fail "$path:$number repeats $cell at $corner and $temperature C"
            }
            dict set points $cell $point $slew
        }
        if {![dict size $points]} {
            fail "$path has no margin line"
        }

        # Same points for every cell
        set first [lindex [dict keys $points] 0]
        set expected [lsort [dict keys [dict get $points $first]]]
        dict for {cell found} $points {
            set own [lsort [dict keys $found]]
            if {$own ne $expected} {
                fail "$path gives $cell at the points {[join $own {, }]}, but $first at {[join $expected {, }]}"
            }
        }

        # Least over the points
        set least [dict create]
        dict for {cell found} $points {
            dict set least $cell [round_down [tcl::mathfunc::min {*}[dict values $found]]]
        }
        return $least
    }

    #--------------------------------------------------------------------------
    # Liberty
    #--------------------------------------------------------------------------

    # Clock pins of a library, as a list of {cell pin max_transition}, the
    # last in ns or empty where the pin has none
    proc clock_pins {library} {
        set factor [liberty::ns_factor $library]
        set result {}
        foreach cell [liberty::cells $library] {
            set name [lindex [dict get $cell name] 0]
            foreach pin [liberty::groups $cell pin] {
                if {[string trim [liberty::attribute $pin clock false]] ne "true"} continue
                set value [liberty::attribute $pin max_transition ""]
                if {$value ne ""} {
                    if {![string is double -strict $value]} {
                        fail "[dict get $pin file]:[dict get $pin line]: max_transition \"$value\" is not a number"
                    }
                    set value [expr {$value * $factor}]
                }
                lappend result [list $name [lindex [dict get $pin name] 0] $value]
            }
        }
        return $result
    }

    # Lines of one Liberty file against the report, and its count of failures
    proc check_file {path least} {
        variable tolerance
        set library [liberty::read $path]
        if {![llength [liberty::cells $library]]} {
            return [list [list "$path holds no cell: fail"] 1]
        }
        set pins [clock_pins $library]
        if {![llength $pins]} {
            return [list [list "$path holds no cell with a clock pin: fail"] 1]
        }
        set lines    {}
        set failures 0
        foreach entry $pins {
            lassign $entry cell pin value
            set found    none
            set expected none
            if {$value ne ""} {set found [format %.3f $value]}
            if {[dict exists $least $cell]} {set expected [dict get $least $cell]}
            if {$expected eq "none"} {
                set verdict "fail, the clock race report has no margin of $cell"
            } elseif {$value eq ""} {
                set verdict "fail, $pin has no max_transition"
            } elseif {abs($value - $expected) > $tolerance} {
                set verdict fail
            } else {
                set verdict pass
            }
            if {$verdict ne "pass"} {incr failures}
            lappend lines "$path $cell $pin found $found expected $expected: $verdict"
        }
        return [list $lines $failures]
    }

    #--------------------------------------------------------------------------
    # Main
    #--------------------------------------------------------------------------

    proc usage {} {
        return "usage: tclsh scripts/max_transition.tcl -report REPORT LIB ?LIB ...?"
    }

    proc main {words} {
        set report ""
        set paths  {}
        while {[llength $words]} {
            set words [lassign $words word]
            if {$word eq "-report"} {
                if {![llength $words]} {fail "-report needs a file\n[usage]"}
                set words [lassign $words report]
            } elseif {[string match -* $word]} {
                fail "unknown option $word\n[usage]"
            } else {
                lappend paths $word
            }
        }
        if {$report eq "" || ![llength $paths]} {fail "a report and at least one Liberty file are needed\n[usage]"}

        set least [read_report $report]
        set failures 0
        foreach path $paths {
            lassign [check_file $path $least] lines count
            foreach line $lines {puts $line}
            incr failures $count
        }
        return $failures
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {max_transition::main $argv} failures]} {
        puts stderr $failures
        exit 1
    }
    if {$failures} {
        puts stderr "max_transition: $failures clock pins fail"
        exit 1
    }
}
