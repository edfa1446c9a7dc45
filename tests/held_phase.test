#------------------------------------------------------------------------------
# held_phase.test
# Liberty constraints against the longest held phase
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval held_phase_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root scripts characterise.tcl]]
    uplevel #0 [list source [file join $root scripts liberty.tcl]]
    source [file join [file dirname [file normalize [info script]]] common.tcl]

    # First grid point of one constraint table of the committed Liberty, in s
    proc first_constraint {path cell_name pin type kind} {
        set library [liberty::read $path]
        set pins [liberty::groups [liberty::cell $library $cell_name] pin $pin]
        set found {}
        foreach timing [liberty::groups [lindex $pins 0] timing] {
            if {[liberty::attribute $timing timing_type ""] eq $type} {lappend found $timing}
        }
        if {[llength $found] != 1} {
            error "pin $pin of $cell_name in $path has [llength $found] $type groups"
        }
        set table [liberty::table [lindex [liberty::groups [lindex $found 0] $kind] 0] $library]
        return [expr {[lindex [dict get $table values] 0 0] * [liberty::ns_factor $library] * 1e-9}]
    }

    # Q of one constraint run, a time after the clock change; the run lasts
    # that long after its last input edge
    proc output_after {cell corner check type value data_slew clock_slew load after} {
        variable root
        set netlist [file join $root build extracted $cell.spice]
        if {![file exists $netlist]} {error "no extracted netlist $netlist"}
        set folder [temporary_folder]
        set session [ngspice::start $folder [char::deck $cell $netlist $corner]]
        try {
            set changes [char::constraint_changes $check $type $value $data_slew $clock_slew]
            set sequence [dict create start [dict get $check start] path [dict get $check path]]
            set waves [char::transient $session $cell $corner $sequence $changes $load $after]
            set clock_time [expr {[dict get $waves origin] + [lindex $changes 1 2]}]
            set level [measure::value_at [dict get $waves v:Q] [expr {$clock_time + $after}]]
        } finally {
            ngspice::stop $session
            file delete -force $folder
        }
        return $level
    }

    # Hold of a rising D of tspc_hs__dff_1 at tt, at the first grid point of
    # the committed Liberty (10 ps edges), with D moved to the safe side by
    # the 5 % or 2 ps that the Liberty may be off. CLK stays high for 90 ns
    # with 4 fF on Q, and Q must still hold the 0 stored before the edge.
    test held-1.1 {a rising D at the Liberty hold of tspc_hs__dff_1 leaves Q at 0 for 90 ns of CLK high} -body {
        variable root
        set hold [first_constraint [file join $root lib tspc_hs__tt_025C_1v80.lib] \
            tspc_hs__dff_1 D hold_rising rise_constraint]
        set data_time [expr {$hold + max(0.05 * abs($hold), 2e-12)}]
        set check {start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1}}
        set level [output_after tspc_hs__dff_1 tt $check hold_rising $data_time 10e-12 10e-12 0.004 90e-9]
        puts [format "held-1.1: D rises %.1f ps before the rising CLK, Q %.3f V after 90 ns" \
            [expr {-$data_time * 1e12}] $level]
        expr {$level < 0.18}
    } -result 1
}

cleanupTests
