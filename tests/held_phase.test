#------------------------------------------------------------------------------
# held_phase.test
# Liberty constraints against the longest held phase
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval held_phase_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root scripts characterise.tcl]]
    uplevel #0 [list source [file join $root scripts figures.tcl]]
    source [file join [file dirname [file normalize [info script]]] common.tcl]

    # One constraint table of a committed Liberty at a data and clock slew,
    # in s
    proc constraint_at {path cell_name pin type kind data_slew clock_slew} {
        lassign [figures::pin_table $path $cell_name $pin $type $kind] table factor
        return [expr {[liberty::lookup $table $data_slew $clock_slew] * $factor * 1e-9}]
    }

    # Q at the end of each held phase of 90 ns after the clock change, with
    # the simulator's default steps of this suite (40 ps at most). With two
    # phases CLK returns after the first.
    proc held_levels {cell corner check type value data_slew clock_slew load phases} {
        variable root
        if {$phases ni {1 2}} {error "a case holds one or two phases, not $phases"}
        set netlist [file join $root build extracted $cell.spice]
        if {![file exists $netlist]} {error "no extracted netlist $netlist"}
        set held 90e-9
        set folder [temporary_folder]
        set session [ngspice::start $folder [char::deck $cell $netlist $corner]]
        try {
            set changes [char::constraint_changes $check $type $value $data_slew $clock_slew]
            lassign [lindex $changes 1] clock_pin clock_level clock_time
            if {$phases == 2} {
                lappend changes [list $clock_pin [expr {!$clock_level}] [expr {$clock_time + $held}] $clock_slew]
            }
            set sequence [dict create start [dict get $check start] path [dict get $check path]]
            set waves [char::transient $session $cell $corner $sequence $changes $load $held]
            set levels {}
            for {set phase 1} {$phase <= $phases} {incr phase} {
                set time [expr {[dict get $waves origin] + $clock_time + $phase * $held - [char::ramp $clock_slew] / 2.0}]
                lappend levels [format %.3f [measure::value_at [dict get $waves v:Q] $time]]
            }
        } finally {
            ngspice::stop $session
            file delete -force $folder
        }
        return $levels
    }

    # A case of the committed Liberty: the data change at the table's value
    # moved to the safe side by the 5 % or 2 ps that the Liberty may be off,
    # 4 fF on Q unless given in pF, and Q judged against the level that it
    # must hold
    proc liberty_case {library cell corner pin type kind data_slew clock_slew check phases stored {load 0.004}} {
        variable root
        set value [constraint_at [file join $root {*}$library] $cell $pin $type $kind $data_slew $clock_slew]
        set data_time [expr {$value + max(0.05 * abs($value), 2e-12)}]
        set levels [held_levels $cell $corner $check $type $data_time [expr {$data_slew * 1e-9}] \
            [expr {$clock_slew * 1e-9}] $load $phases]
        set vdd [dict get $char::corners $corner vdd]
        puts [format "%s %s %s %s of %s at %.1f ps (Liberty %.1f ps), %g pF: Q %s V" $cell $corner $type $kind $pin \
            [expr {$data_time * 1e12}] [expr {$value * 1e12}] $load $levels]
        set wrong 0
        foreach level $levels {
            if {abs($level - $stored * $vdd) > 0.1 * $vdd} {incr wrong}
        }
        return $wrong
    }

    variable central {lib tspc_hs__tt_025C_1v80.lib}

    # Held phases after the clock change of a check
    proc phases_of {cell clock} {
        char::held_phases [dict get $arcs::cells $cell] [dict create clock $clock]
    }

    test phases-1.1 {a flip-flop holds through two phases after either edge} -body {
        list [phases_of tspc_hs__dff_1 {CLK 1}] [phases_of tspc_hs__dffr_1 {CLK 1}] [phases_of tspc_hs__dff_4 {CLK 0}]
    } -result {2 2 2}

    test phases-1.2 {a latch holds one phase after its closing edge and two after its opening edge} -body {
        list [phases_of tspc_hs__nlatch_1 {CLK 0}] [phases_of tspc_hs__nlatch_1 {CLK 1}] \
            [phases_of tspc_hs__platch_1 {CLK 1}] [phases_of tspc_hs__platch_1 {CLK 0}] \
            [phases_of tspc_hs__nand2_nlatch_1 {CLK 1}] [phases_of tspc_hs__nand2_nlatch_1 {CLK 0}] \
            [phases_of sky130_fd_sc_hs__dlxtp_1 {GATE 0}]
    } -result {1 2 1 2 2 1 1}

    test phases-1.3 {a latch enabled by another pin than the clock change fails} -body {
        char::held_phases {storage {latch enable GATE data_in D}} {clock {CLK 0}}
    } -returnCodes error -match glob -result {*enable GATE is not the clock pin CLK*}

    test phases-1.4 {a cell without a storage group fails} -body {
        char::held_phases [dict get $arcs::cells sky130_fd_sc_hs__inv_1] {clock {A 1}}
    } -returnCodes error -match glob -result {*needs a storage group*}

    # Output level at the ends of the held phases, on a made-up wave of Q
    # that stays at 0.17 V and then steps to 0.19 V at 50 ns
    variable wave {{0 50e-9 50.001e-9 100e-9} {0.17 0.17 0.19 0.19}}

    test holds-1.1 {within 10 % of VDD of the level passes and just past it fails} -body {
        list [char::holds_at $wave {40e-9} 0.0 1.8] [char::holds_at $wave {60e-9} 0.0 1.8] \
            [char::holds_at $wave {60e-9} 1.8 1.8]
    } -result {1 0 0}

    test holds-1.2 {every time must hold, whether the failing one comes first or last} -body {
        list [char::holds_at $wave {40e-9 60e-9} 0.0 1.8] [char::holds_at $wave {60e-9 40e-9} 0.0 1.8] \
            [char::holds_at $wave {10e-9 40e-9} 0.0 1.8]
    } -result {0 0 1}

    test holds-1.3 {a time after the end of the run fails} -body {
        char::holds_at $wave {120e-9} 0.0 1.8
    } -returnCodes error -match glob -result {*outside the waveform*}

    test holds-1.4 {no time to judge fails} -body {
        char::holds_at $wave {} 0.0 1.8
    } -returnCodes error -match glob -result {*no time to judge*}

    # Held search on a step: values at or above the limit hold
    variable calls 0
    proc step_at {limit value} {
        variable calls
        incr calls
        expr {$value >= $limit}
    }

    test search-1.1 {a value that holds is kept after one run} -body {
        set calls 0
        list [format %.4g [char::held_search {held_phase_test::step_at 10e-12} 12e-12 label]] $calls
    } -result {1.2e-11 1}

    test search-1.2 {a value that does not hold moves up to within 1 ps above the limit} -body {
        set found [char::held_search {held_phase_test::step_at 29.6e-12} 10e-12 label]
        expr {$found >= 29.6e-12 && $found - 29.6e-12 <= 1e-12}
    } -result 1

    test search-1.3 {a limit just above the value is found and the value itself is not taken} -body {
        set found [char::held_search {held_phase_test::step_at 10.5e-12} 10e-12 label]
        expr {$found >= 10.5e-12 && $found - 10.5e-12 <= 1e-12}
    } -result 1

    test search-1.4 {a limit beyond the widest bracket fails with its label} -body {
        char::held_search {held_phase_test::step_at 5e-9} 0.0 {hold_rising at data slew 0.01 ns}
    } -returnCodes error -match glob -result {hold_rising at data slew 0.01 ns: the output does not hold*}

    # Held phase option of the characteriser
    test option-1.1 {the phase in ns is taken in s} -body {
        format %.4g [char::held_option {tspc_hs__dff_1} 90.05]
    } -result 9.005e-08

    test option-1.2 {a cell with constraints needs the option, a gate does not} -body {
        list [catch {char::held_option {sky130_fd_sc_hs__inv_1 tspc_hs__nlatch_1} ""} message] $message \
            [char::held_option {sky130_fd_sc_hs__inv_1} ""]
    } -result {1 {characterise: no -held-phase gives the held phase of tspc_hs__nlatch_1} {}}

    test option-1.3 {a garbled, zero or negative phase fails} -body {
        lmap value {ninety 0 -90 nan} {catch {char::held_option {tspc_hs__dff_1} $value}}
    } -result {1 1 1 1}

    test option-1.4 {a run with no held phase set fails} -setup {
        set kept $char::held_phase
        set char::held_phase {}
    } -body {
        char::held_length
    } -cleanup {
        set char::held_phase $kept
    } -returnCodes error -match glob -result {*no held phase is set*}

    # Held runs on made-up waves: the run's changes are kept, and Q is at
    # level until 30 ns after the last of them and at late from then on
    variable changes {}
    proc recording_transient {level late session cell corner sequence measured load settle {max_step {}}} {
        variable changes
        set changes $measured
        set origin 5e-9
        set last [tcl::mathfunc::max {*}[lmap change $measured {lindex $change 2}]]
        set end [expr {$origin + $last + $settle + 1e-9}]
        set turn [expr {$origin + $last + 30e-9}]
        return [dict create origin $origin v:Q [list [list 0 $turn [expr {$turn + 1e-12}] $end] \
            [list $level $level $late $late]]]
    }

    proc with_recording {level late script} {
        rename ::char::transient ::char::simulated_transient
        proc ::char::transient args "[namespace current]::recording_transient $level $late {*}\$args"
        set kept $char::held_phase
        set char::held_phase 90e-9
        try {
            uplevel 1 $script
        } finally {
            set char::held_phase $kept
            rename ::char::transient {}
            rename ::char::simulated_transient ::char::transient
        }
    }

    variable flop_hold {start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1} criterion keeps}
    variable latch_hold {start {CLK 1 D 1} path {} data {D 0} clock {CLK 0} criterion keeps}

    test run-1.1 {a flip-flop run raises CLK, lowers it a held phase later, and holds to the end} -body {
        with_recording 0.0 0.0 {
            set result [char::constraint_holds {} tspc_hs__dff_1 tt [dict merge $flop_hold \
                [dict create sequence {start {CLK 0 D 0} path {{CLK 1} {CLK 0}}}]] hold_rising 1e-11 2e-11 -3e-11]
        }
        list $result [lmap change $changes {list [lindex $change 0] [lindex $change 1] [format %.4g [lindex $change 2]]}]
    } -result {1 {{D 1 0} {CLK 1 3e-11} {CLK 0 9.003e-08}}}

    test run-1.2 {a latch run after its closing edge keeps CLK low to the end} -body {
        with_recording 1.8 1.8 {
            set result [char::constraint_holds {} tspc_hs__nlatch_1 tt [dict merge $latch_hold \
                [dict create sequence {start {CLK 1 D 1} path {}}]] hold_falling 1e-11 2e-11 2e-11]
        }
        list $result [llength $changes]
    } -result {1 2}

    test run-1.3 {Q that flips before the end of the held phase fails, from either level} -body {
        set check [dict merge $latch_hold [dict create sequence {start {CLK 1 D 1} path {}}]]
        list [with_recording 1.8 0.0 {char::constraint_holds {} tspc_hs__nlatch_1 tt $check hold_falling 1e-11 2e-11 2e-11}] \
            [with_recording 0.0 1.8 {char::constraint_holds {} tspc_hs__nlatch_1 tt $check hold_falling 1e-11 2e-11 2e-11}]
    } -result {0 0}

    test run-1.4 {a setup must hold the new level: Q ending at the old one fails} -body {
        set check {start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1} output rise criterion {arrives clock}
                   sequence {start {CLK 0 D 0} path {{CLK 1} {CLK 0}}}}
        list [with_recording 1.8 1.8 {char::constraint_holds {} tspc_hs__dff_1 tt $check setup_rising 1e-11 2e-11 1e-10}] \
            [with_recording 0.0 0.0 {char::constraint_holds {} tspc_hs__dff_1 tt $check setup_rising 1e-11 2e-11 1e-10}]
    } -result {1 0}

    test run-1.5 {a flip-flop whose Q flips in the second held phase fails} -body {
        set check [dict merge $flop_hold [dict create sequence {start {CLK 0 D 0} path {{CLK 1} {CLK 0}}}]]
        with_recording 0.0 1.8 {char::constraint_holds {} tspc_hs__dff_1 tt $check hold_rising 1e-11 2e-11 -3e-11}
    } -result 0

    # Hold of a rising D of tspc_hs__dff_1 at tt, at the first grid point of
    # the committed Liberty (10 ps edges), with D moved to the safe side by
    # the 5 % or 2 ps that the Liberty may be off. CLK stays high for 90 ns
    # with 4 fF on Q, and Q must still hold the 0 stored before the edge.
    test held-1.1 {a rising D at the Liberty hold of tspc_hs__dff_1 leaves Q at 0 for 90 ns of CLK high} -body {
        variable root
        set hold [constraint_at [file join $root lib tspc_hs__tt_025C_1v80.lib] \
            tspc_hs__dff_1 D hold_rising rise_constraint 0.01 0.01]
        set data_time [expr {$hold + max(0.05 * abs($hold), 2e-12)}]
        set check {start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1}}
        set level [held_levels tspc_hs__dff_1 tt $check hold_rising $data_time 10e-12 10e-12 0.004 1]
        puts [format "held-1.1: D rises %.1f ps before the rising CLK, Q %.3f V after 90 ns" \
            [expr {-$data_time * 1e12}] $level]
        expr {$level < 0.18}
    } -result 1

    # Cases of each kind of table that lost Q in the held phase with the
    # constraints judged 2 ns after the last edge. A count of phases in which
    # Q is wrong; the flip-flops and the opening edge of
    # tspc_hs__nand2_nlatch_1 hold through two phases.
    test held-1.2 {tspc_hs__dff_1 at ss, rising D at its hold, 0.15 ns data and 0.1 ns CLK} -body {
        liberty_case {lib tspc_hs__ss_100C_1v60.lib} tspc_hs__dff_1 ss D hold_rising rise_constraint 0.15 0.1 \
            {start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1}} 2 0
    } -result 0

    test held-1.3 {tspc_hs__dff_1 at ss, falling D at its hold, 0.15 ns data and 0.1 ns CLK} -body {
        liberty_case {lib tspc_hs__ss_100C_1v60.lib} tspc_hs__dff_1 ss D hold_rising fall_constraint 0.15 0.1 \
            {start {CLK 0 D 1} path {{CLK 1} {CLK 0}} data {D 0} clock {CLK 1}} 2 1
    } -result 0

    test held-1.4 {tspc_hs__nlatch_1 at tt, falling D at its hold, 0.15 ns data and 0.1 ns CLK} -body {
        liberty_case $central tspc_hs__nlatch_1 tt D hold_falling fall_constraint 0.15 0.1 \
            {start {CLK 1 D 1} path {} data {D 0} clock {CLK 0}} 1 1
    } -result 0

    test held-1.5 {tspc_hs__platch_1 at ss, rising D at its hold, 10 ps edges} -body {
        liberty_case {lib tspc_hs__ss_100C_1v60.lib} tspc_hs__platch_1 ss D hold_rising rise_constraint 0.01 0.01 \
            {start {CLK 0 D 0} path {} data {D 1} clock {CLK 1}} 1 0
    } -result 0

    test held-1.6 {tspc_hs__nand2_nlatch_1 at tt, falling A and B at their setups, 1.5 ns data and 0.5 ns CLK} -body {
        list [liberty_case $central tspc_hs__nand2_nlatch_1 tt A setup_rising fall_constraint 1.5 0.5 \
                 {start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}} data {A 0} clock {CLK 1}} 2 0] \
             [liberty_case $central tspc_hs__nand2_nlatch_1 tt B setup_rising fall_constraint 1.5 0.5 \
                 {start {CLK 0 A 1 B 1} path {{CLK 1} {CLK 0}} data {B 0} clock {CLK 1}} 2 0]
    } -result {0 0}

    test held-1.7 {tspc_hs__dff_2, tspc_hs__dff_4 and tspc_hs__dffr_1 at tt, rising D at their holds, 10 ps edges} -body {
        set extended {lib ext tspc_hs_ext__tt_025C_1v80.lib}
        list [liberty_case $extended tspc_hs__dff_2 tt D hold_rising rise_constraint 0.01 0.01 \
                 {start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1}} 2 0] \
             [liberty_case $extended tspc_hs__dff_4 tt D hold_rising rise_constraint 0.01 0.01 \
                 {start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1}} 2 0] \
             [liberty_case $extended tspc_hs__dffr_1 tt D hold_rising rise_constraint 0.01 0.01 \
                 {start {CLK 0 D 0 RESET_B 1} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1}} 2 0]
    } -result {0 0 0}

    # Cases of tspc_hs__nand2_nlatch_1 at 10 ps edges, each at the given
    # corners with 0.5 fF and with 4 fF on Q: a count of the runs in which Q
    # is wrong at the end of the low phase
    variable nand2_libraries {ss tspc_hs__ss_100C_1v60.lib ff tspc_hs__ff_n40C_1v95.lib}
    proc nand2_cases {corners pin type check stored} {
        variable nand2_libraries
        set wrong 0
        foreach corner $corners {
            foreach load {0.0005 0.004} {
                incr wrong [liberty_case [list lib [dict get $nand2_libraries $corner]] tspc_hs__nand2_nlatch_1 \
                    $corner $pin $type rise_constraint 0.01 0.01 $check 1 $stored $load]
            }
        }
        return $wrong
    }

    # Steady clocking before the measured phase: CLK runs one full cycle
    # with the start state before the high phase in which A or B rises at
    # its setup to the falling CLK, with the other pin at 1, at ss. Q must
    # hold A&B = 1 at the end of the low phase.
    proc steady_setup {pin other} {
        set check [dict create start [dict create CLK 0 $pin 0 $other 1] path {{CLK 1} {CLK 0} {CLK 1}} \
            data [list $pin 1] clock {CLK 0}]
        nand2_cases ss $pin setup_falling $check 1
    }

    test steady-1.1 {tspc_hs__nand2_nlatch_1 at ss stores a rising A at its setup after a full clock cycle with A at 0} -body {
        steady_setup A B
    } -result 0

    test steady-1.2 {tspc_hs__nand2_nlatch_1 at ss stores a rising B at its setup after a full clock cycle with B at 0} -body {
        steady_setup B A
    } -result 0

    # The hold of a rising A or B at the closing edge after a cycle that
    # stored A&B = 1, with the pin falling while CLK is low, at ss and ff:
    # Q must keep the 0 of the high phase to the end of the low phase.
    proc stored_one_hold {pin} {
        set check [dict create start {CLK 0 A 1 B 1} path [list {CLK 1} {CLK 0} [list $pin 0] {CLK 1}] \
            data [list $pin 1] clock {CLK 0}]
        nand2_cases {ss ff} $pin hold_falling $check 0
    }

    test steady-1.3 {tspc_hs__nand2_nlatch_1 keeps Q at 0 for a rising A at its hold after a cycle that stored 1} -body {
        stored_one_hold A
    } -result 0

    test steady-1.4 {tspc_hs__nand2_nlatch_1 keeps Q at 0 for a rising B at its hold after a cycle that stored 1} -body {
        stored_one_hold B
    } -result 0

    # The characteriser runs the held phase with steps of up to 1 ns. With
    # 40 ps steps the committed hold of a rising D of tspc_hs__dff_1 at tt
    # (10 ps edges, 0.5 fF) still keeps Q at 0, and 1 ps less loses it.
    test steps-1.1 {the committed hold is the edge of the held phase with 40 ps steps too} -body {
        variable root
        variable central
        set value [constraint_at [file join $root {*}$central] tspc_hs__dff_1 D hold_rising rise_constraint 0.01 0.01]
        set check {start {CLK 0 D 0} path {{CLK 1} {CLK 0}} data {D 1} clock {CLK 1}}
        set found {}
        foreach data_time [list $value [expr {$value - 1e-12}]] {
            set levels [held_levels tspc_hs__dff_1 tt $check hold_rising $data_time 10e-12 10e-12 0.0005 2]
            lappend found [expr {max([lindex $levels 0], [lindex $levels 1]) < 0.18}]
        }
        set found
    } -result {1 0}
}

cleanupTests
