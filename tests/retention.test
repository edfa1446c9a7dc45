#------------------------------------------------------------------------------
# retention.test
# Retention bench, its report and hand calculation
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval retention_test {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]

    uplevel #0 [list source [file join $root benches retention.tcl]]
    uplevel #0 [list source [file join $root benches retention_hand.tcl]]
    source [file join $root tests common.tcl]

    proc case {name} {
        variable cases
        return [file join $cases $name]
    }

    proc schematic {cell} {
        variable root
        return [file join $root cells $cell $cell.spice]
    }

    # Judged lines with times to 0.01 ns
    proc judged {waves nodes run times {vdd 1.8}} {
        set lines {}
        foreach line [retention::judge $waves $nodes $run $times $vdd] {
            lassign $line node time state
            lappend lines [list $node [format %.2f $time] $state]
        }
        return $lines
    }

    # Made-up held phase at 1.8 V: the edge at 1 ns, the toggle at 2 ns, the
    # judgement at 3 ns and the end at 101 ns
    variable held_times {edge 1e-9 toggle 2e-9 judge 3e-9 stop 101e-9}
    variable stored_one {cell test phase clk_low value 1 case q1_held}
    variable time_axis {0 1e-9 3e-9 101e-9}
    variable at_vdd {{0 1e-9 3e-9 101e-9} {1.8 1.8 1.8 1.8}}
    variable at_ground {{0 1e-9 3e-9 101e-9} {0 0 0 0}}
    variable y_only {{node y phase clk_low conditions {}}}

    proc rising_node {end} {
        variable time_axis
        return [list $time_axis [list 0 0 0 $end]]
    }

    # Result line of a made-up run
    proc line {cell phase case node time {state moved}} {
        return [list retention $cell ff 125 $phase $case $node $time $state]
    }

    #--------------------------------------------------------------------------
    # Dynamic-node comments
    #--------------------------------------------------------------------------

    test nodes-1.1 {the n-latch lists x with its condition and y without one} -body {
        retention::dynamic_nodes [schematic tspc_hs__nlatch_1]
    } -result {{node x phase clk_low conditions {{din 1}}} {node y phase clk_low conditions {}}}

    test nodes-1.2 {the merged NAND lists x, m1 and y, not its stack nodes} -body {
        lmap node [retention::dynamic_nodes [schematic tspc_hs__nand2_nlatch_1]] {dict get $node node}
    } -result {x m1 y}

    test nodes-1.3 {two conditions on one line and prose after the block} -body {
        retention::dynamic_nodes [case retention_conditions.spice]
    } -result {{node x phase clk_high conditions {{A&B 0}}} {node m1 phase clk_high conditions {{!(A|B) 1} {din 0}}} {node y phase clk_low conditions {}}}

    test nodes-1.4 {a schematic without the dynamic-node comments fails} -body {
        retention::dynamic_nodes [case retention_no_block.spice]
    } -returnCodes error -match glob -result {*has no "\* Dynamic nodes:" block}

    test nodes-1.5 {an empty block fails} -body {
        retention::dynamic_nodes [case retention_empty_block.spice]
    } -returnCodes error -match glob -result {*empty dynamic-node block}

    test nodes-1.6 {a garbled node line fails} -body {
        retention::dynamic_nodes [case retention_garbled_node.spice]
    } -returnCodes error -match glob -result {*cannot read the dynamic-node line "*y  floats when the clock is low"}

    test nodes-1.7 {a missing schematic fails} -body {
        retention::dynamic_nodes [case retention_nothing_here.spice]
    } -returnCodes error -match glob -result {retention: no schematic *}

    test nodes-1.8 {every central schematic has a block that parses} -body {
        lmap cell {tspc_hs__nlatch_1 tspc_hs__platch_1 tspc_hs__dff_1 tspc_hs__nand2_nlatch_1} {
            llength [retention::dynamic_nodes [schematic $cell]]
        }
    } -result {2 2 4 3}

    #--------------------------------------------------------------------------
    # Conditions
    #--------------------------------------------------------------------------

    test condition-1.1 {A&B with one input low is low} -body {
        list [retention::holds A&B {A 1 B 0}] [retention::holds A&B {A 1 B 1}]
    } -result {0 1}

    test condition-1.2 {negation, or and parentheses} -body {
        list [retention::holds {!(A|B)} {A 0 B 0}] [retention::holds {!A|B} {A 1 B 0}] \
            [retention::holds {!(x1&din)|y1} {x1 1 din 1 y1 0}]
    } -result {1 0 0}

    test condition-1.3 {a name without a level fails} -body {
        retention::holds A&C {A 1 B 0}
    } -returnCodes error -match glob -result {*names C, which has no level}

    test condition-1.4 {a dangling operator fails} -body {
        retention::holds A& {A 1}
    } -returnCodes error -match glob -result {*cannot evaluate the condition A&}

    test condition-1.5 {a character outside the grammar fails} -body {
        retention::holds {A+B} {A 1 B 1}
    } -returnCodes error -match glob -result {*holds "+"}

    #--------------------------------------------------------------------------
    # Runs and stimulus
    #--------------------------------------------------------------------------

    test runs-1.1 {the n-latch holds and toggles D in the low phase only} -body {
        set runs [retention::runs tspc_hs__nlatch_1 [retention::dynamic_nodes [schematic tspc_hs__nlatch_1]]]
        lmap entry $runs {list [dict get $entry phase] [dict get $entry case]}
    } -result {{clk_low q0_held} {clk_low q0_D_rise} {clk_low q1_held} {clk_low q1_D_fall}}

    test runs-1.2 {A and B only rise alone while CLK is high, and change together while it is low} -body {
        set runs [retention::runs tspc_hs__nand2_nlatch_1 [retention::dynamic_nodes [schematic tspc_hs__nand2_nlatch_1]]]
        lmap entry $runs {list [dict get $entry phase] [dict get $entry case]}
    } -result {{clk_low q0_held} {clk_low q0_AB_rise} {clk_low q1_held} {clk_low q1_AB_fall} {clk_high q0_held} {clk_high q0_B_rise} {clk_high q0_A_rise} {clk_high q1_held}}

    test runs-1.3 {the flip-flop runs both phases} -body {
        set runs [retention::runs tspc_hs__dff_1 [retention::dynamic_nodes [schematic tspc_hs__dff_1]]]
        lsort -unique [lmap entry $runs {dict get $entry phase}]
    } -result {clk_high clk_low}

    test stimulus-1.1 {a 0.3 ns slew, the toggle 1 ns after its ramp and the judgement 1 ns later} -body {
        set example {cell tspc_hs__nlatch_1 phase clk_low value 1 start {D 1} toggled D case q1_D_fall}
        set stimulus [retention::stimulus $example 0.3e-9 1.8]
        list [lmap key {edge toggle judge stop} {format %.4g [expr {[dict get $stimulus $key] * 1e9}]}] \
            [lmap value [dict get $stimulus waves CLK] {format %.4g $value}] \
            [lmap value [dict get $stimulus waves D] {format %.4g $value}]
    } -result {{4.25 5.5 6.542 5004} {0 0 1.958e-09 0 2.042e-09 1.8 4e-09 1.8 4.5e-09 0} {0 1.8 5.5e-09 1.8 5.583e-09 0}}

    test stimulus-1.2 {the high phase sets the state with one more quick edge} -body {
        set example {cell tspc_hs__platch_1 phase clk_high value 0 start {D 0} toggled {} case q0_held}
        set stimulus [retention::stimulus $example 0.3e-9 1.8]
        list [format %.4g [expr {[dict get $stimulus edge] * 1e9}]] [llength [dict get $stimulus waves CLK]] \
            [dict get $stimulus waves D]
    } -result {6.25 14 {0 0.0}}

    test clock-1.1 {the CLK max_transition in ps is read as ns} -body {
        retention::clock_slew [case retention_clock.lib] tspc_hs__nlatch_1
    } -result 0.25

    test clock-1.2 {a CLK pin without max_transition fails} -body {
        retention::clock_slew [case retention_clock.lib] tspc_hs__platch_1
    } -returnCodes error -match glob -result {*gives tspc_hs__platch_1 no CLK max_transition}

    test clock-1.3 {a cell missing from the Liberty fails} -body {
        retention::clock_slew [case retention_clock.lib] tspc_hs__dff_1
    } -returnCodes error -match glob -result {*no Liberty of * holds tspc_hs__dff_1*}

    #--------------------------------------------------------------------------
    # Judgement
    #--------------------------------------------------------------------------

    test judge-1.1 {a node 29 % of VDD off its rail at the end holds} -body {
        judged [dict create Q $at_vdd CLK $at_ground y [rising_node [expr {0.29 * 1.8}]]] $y_only $stored_one $held_times
    } -result {{y 100.00 held} {Q 100.00 held}}

    test judge-1.2 {a node 31 % of VDD off its rail at the end has moved} -body {
        judged [dict create Q $at_vdd CLK $at_ground y [rising_node [expr {0.31 * 1.8}]]] $y_only $stored_one $held_times
    } -result {{y 96.84 moved} {Q 100.00 held}}

    test judge-1.3 {a node high at the judgement fails 30 % below VDD} -body {
        set y [list $time_axis [list 1.8 1.8 1.8 [expr {0.69 * 1.8}]]]
        judged [dict create Q $at_vdd CLK $at_ground y $y] $y_only $stored_one $held_times
    } -result {{y 96.84 moved} {Q 100.00 held}}

    test judge-1.4 {a node left 0.3 V off its rail by the edge has less to lose} -body {
        set y [list $time_axis [list 0 0.3 0.3 [expr {0.31 * 1.8}]]]
        judged [dict create Q $at_vdd CLK $at_ground y $y] $y_only $stored_one $held_times
    } -result {{y 93.16 moved} {Q 100.00 held}}

    test judge-1.5 {Q crossing VDD/2 before the node has moved is a wrong output} -body {
        set q {{0 1e-9 3e-9 50e-9 60e-9 101e-9} {1.8 1.8 1.8 1.8 0 0}}
        judged [dict create Q $q CLK $at_ground y [rising_node [expr {0.31 * 1.8}]]] $y_only $stored_one $held_times
    } -result {{y 54.00 wrong_q} {Q 54.00 wrong_q}}

    test judge-1.6 {a stored 0 fails when Q rises through VDD/2} -body {
        set q {{0 1e-9 3e-9 50e-9 60e-9 101e-9} {0 0 0 0 1.8 1.8}}
        judged [dict create Q $q CLK $at_ground] {} [dict replace $stored_one value 0 case q0_held] $held_times
    } -result {{Q 54.00 wrong_q}}

    test judge-1.7 {a node whose condition fails at the judgement is not judged} -body {
        set nodes {{node x phase clk_low conditions {{din 1}}}}
        judged [dict create Q $at_vdd CLK $at_ground din $at_ground x [rising_node 1.8]] $nodes $stored_one $held_times
    } -result {{Q 100.00 held}}

    test judge-1.8 {a node of the other phase is not judged} -body {
        set nodes {{node x phase clk_high conditions {}}}
        judged [dict create Q $at_vdd CLK $at_ground x [rising_node 1.8]] $nodes $stored_one $held_times
    } -result {{Q 100.00 held}}

    test judge-1.9 {a Q that is not the stored value before the toggle fails} -body {
        judged [dict create Q $at_ground CLK $at_ground y $at_ground] $y_only $stored_one $held_times
    } -returnCodes error -match glob -result {*Q is 0 before the toggle, not the stored 1}

    test judge-1.10 {a node already 30 % off its rail at the clock edge fails} -body {
        set y [list $time_axis [list 0 0.6 0.1 0.1]]
        judged [dict create Q $at_vdd CLK $at_ground y $y] $y_only $stored_one $held_times
    } -returnCodes error -match glob -result {*y is already 30 % of VDD from its rail*}

    test judge-1.11 {a run cut short fails} -body {
        set short {{0 1e-9 3e-9 50e-9} {0 0 0 0}}
        judged [dict create Q {{0 1e-9 3e-9 50e-9} {1.8 1.8 1.8 1.8}} CLK $short y $short] $y_only $stored_one $held_times
    } -returnCodes error -match glob -result {*the run ends at 50e-9 s*}

    test judge-1.12 {a node without a waveform fails} -body {
        judged [dict create Q $at_vdd CLK $at_ground] $y_only $stored_one $held_times
    } -returnCodes error -match glob -result {*no waveform of y}

    test judge-1.13 {CLK at the wrong level at the judgement fails} -body {
        judged [dict create Q $at_vdd CLK $at_vdd y $at_ground] $y_only $stored_one $held_times
    } -returnCodes error -match glob -result {*CLK is 1 at the judgement time}

    test judge-1.14 {Q dipping to 51 % of VDD holds} -body {
        set q [list {0 1e-9 3e-9 50e-9 101e-9} [list 1.8 1.8 1.8 [expr {0.51 * 1.8}] 1.8]]
        judged [dict create Q $q CLK $at_ground] {} $stored_one $held_times
    } -result {{Q 100.00 held}}

    test judge-1.15 {Q dipping to 49 % of VDD is a wrong output} -body {
        set q [list {0 1e-9 3e-9 50e-9 101e-9} [list 1.8 1.8 1.8 [expr {0.49 * 1.8}] 1.8]]
        judged [dict create Q $q CLK $at_ground] {} $stored_one $held_times
    } -result {{Q 48.08 wrong_q}}

    test wave-1.1 {a garbled ngspice output fails} -body {
        ngspice::read_table [case retention_wave_garbled.txt] 2
    } -returnCodes error -match glob -result {*line 3 holds 'nan', not a number}

    test wave-1.2 {an ngspice output cut short in a line fails} -body {
        ngspice::read_table [case retention_wave_cut.txt] 2
    } -returnCodes error -match glob -result {*line 3 has 2 fields, not 3}

    #--------------------------------------------------------------------------
    # Worst of the lines
    #--------------------------------------------------------------------------

    test worst-1.1 {the least time over nodes, in either order} -body {
        set first  [line tspc_hs__nlatch_1 clk_low q1_held y 40.00]
        set second [line tspc_hs__nlatch_1 clk_low q1_held x 60.00]
        list [lindex [retention::worst [list $first $second]] 0 6] [lindex [retention::worst [list $second $first]] 0 6]
    } -result {y y}

    test worst-1.2 {the least time over phases, in either order} -body {
        set low_phase  [line tspc_hs__dff_1 clk_low q1_D_fall y2 82.00]
        set high_phase [line tspc_hs__dff_1 clk_high q1_D_fall y1 47.75]
        list [lindex [retention::worst [list $low_phase $high_phase]] 0 4] \
            [lindex [retention::worst [list $high_phase $low_phase]] 0 4]
    } -result {clk_high clk_high}

    test worst-1.3 {the least time over cells, in either order} -body {
        set latch [line tspc_hs__platch_1 clk_high q1_D_fall y 26.56]
        set flop  [line tspc_hs__dff_1 clk_high q1_D_fall y1 47.75]
        list [lindex [retention::worst [list $latch $flop]] 0 1] [lindex [retention::worst [list $flop $latch]] 0 1]
    } -result {tspc_hs__platch_1 tspc_hs__platch_1}

    test worst-1.4 {the minimum clock is a half period of the time} -body {
        format %.4g [retention::min_clock_mhz 25.0]
    } -result 20

    test worst-1.5 {a zero time gives no clock} -body {
        retention::min_clock_mhz 0
    } -returnCodes error -match glob -result {*gives no clock frequency}

    #--------------------------------------------------------------------------
    # Report
    #--------------------------------------------------------------------------

    proc report_of {args} {
        return [split [retention::report [lmap name $args {case $name}] retention] \n]
    }

    test report-1.1 {the first line names the generator and its target} -body {
        lindex [report_of retention_tt.txt retention_ss.txt retention_ff.txt] 0
    } -match glob -result {Generated by benches/retention.tcl (make retention) from *}

    test report-1.2 {each cell's worst node at each point, lower bounds marked} -body {
        lsearch -all -inline -regexp [report_of retention_ff.txt retention_ss.txt retention_tt.txt] {^tspc_hs__\S+\s+(ff|ss|tt)}
    } -result [list \
        {tspc_hs__nlatch_1        ff     125   clk_low  q1_held        y          50.00 moved       10.000} \
        {tspc_hs__nlatch_1        ss     125   clk_low  q1_held        y        5000.00 held         0.100} \
        {tspc_hs__nlatch_1        tt     125   clk_low  q1_held        y         140.00 moved        3.571} \
        {tspc_hs__platch_1        ff     125   clk_high q1_D_fall      y          25.00 moved       20.000} \
        {tspc_hs__platch_1        ss     125   clk_high q1_D_fall      y        5000.00 held         0.100} \
        {tspc_hs__platch_1        tt     125   clk_high q1_D_fall      y         100.00 moved        5.000}]

    test report-1.3 {the worst over the cells at each point} -body {
        lsearch -all -inline -regexp [report_of retention_tt.txt retention_ss.txt retention_ff.txt] {min_clock_mhz}
    } -result [list \
        {ff     125   min_clock_mhz 20.000, tspc_hs__platch_1 clk_high q1_D_fall y} \
        {ss     125   min_clock_mhz 0.100 (at most, every node held), tspc_hs__platch_1 clk_high q1_D_fall y} \
        {tt     125   min_clock_mhz 5.000, tspc_hs__platch_1 clk_high q1_D_fall y}]

    test report-1.4 {results without ff at 125 C fail} -body {
        report_of retention_tt.txt retention_ss.txt retention_ff_cold.txt
    } -returnCodes error -match glob -result {*no run of ff at 125 C}

    test report-1.5 {a garbled results line fails} -body {
        report_of retention_tt.txt retention_ss.txt retention_garbled.txt
    } -returnCodes error -match glob -result {*cannot read the line "retention tspc_hs__nlatch_1 ff 125 clk_low q1_held y fifty moved"}

    test report-1.6 {a missing results file fails} -body {
        report_of retention_tt.txt retention_ss.txt retention_nothing_here.txt
    } -returnCodes error -match glob -result {*no results file*}

    test report-1.7 {a results file with no line fails} -body {
        report_of retention_tt.txt retention_ss.txt retention_ff.txt retention_empty.txt
    } -returnCodes error -match glob -result {*retention_empty.txt holds no result}

    test main-1.1 {a missing netlist fails} -body {
        set folder [temporary_folder]
        try {
            retention::main [list -corner ff -temp 125 -dir $folder -netlist [file join $folder none_{cell}.spice] tspc_hs__nlatch_1]
        } finally {
            file delete -force $folder
        }
    } -returnCodes error -match glob -result {bench: no netlist *none_tspc_hs__nlatch_1.spice}

    test main-1.2 {a cell without a schematic fails before it simulates} -body {
        set folder [temporary_folder]
        try {
            set netlist [file join $folder {{cell}.spice}]
            set channel [open [file join $folder tspc_hs__nothing_1.spice] w]
            puts $channel ".subckt tspc_hs__nothing_1 D CLK VGND VNB VPB VPWR Q\n.ends"
            close $channel
            retention::main [list -corner ff -temp 125 -dir $folder -netlist $netlist tspc_hs__nothing_1]
        } finally {
            file delete -force $folder
        }
    } -returnCodes error -match glob -result {retention: no schematic *tspc_hs__nothing_1.spice}

    test main-1.3 {a netlist that lacks the cell fails} -body {
        set folder [temporary_folder]
        try {
            set channel [open [file join $folder tspc_hs__nlatch_1.spice] w]
            puts $channel ".subckt tspc_hs__other_1 D CLK VGND VNB VPB VPWR Q\n.ends"
            close $channel
            retention::main [list -corner ff -temp 125 -dir $folder -netlist [file join $folder {{cell}.spice}] tspc_hs__nlatch_1]
        } finally {
            file delete -force $folder
        }
    } -returnCodes error -result {retention: the netlist holds no tspc_hs__nlatch_1}

    #--------------------------------------------------------------------------
    # Hand calculation
    #--------------------------------------------------------------------------

    test hand-1.1 {a bench time within 1.4 times the hand time agrees, either way} -body {
        list [hand::agrees 25.0 34.9] [hand::agrees 25.0 17.9] [hand::agrees 25.0 28.5]
    } -result {1 1 1}

    test hand-1.2 {just past 1.4 times, either way, disagrees} -body {
        list [hand::agrees 25.0 35.1] [hand::agrees 25.0 17.8]
    } -result {0 0}

    test hand-1.3 {a doubled or halved bench time disagrees} -body {
        list [hand::agrees 25.5 [expr {2 * 28.5}]] [hand::agrees 25.5 [expr {28.5 / 2}]] \
            [hand::agrees [expr {2 * 25.5}] 28.5] [hand::agrees [expr {25.5 / 2}] 28.5]
    } -result {0 0 0 0}

    test hand-1.4 {a time that is no number fails} -body {
        hand::agrees 25.0 nan
    } -returnCodes error -match glob -result {*no time to compare}

    test hand-1.5 {wiring inside the floating node is left out} -body {
        format %.3g [hand::wiring {{y VGND 1e-16} {n2 y 5e-18} {n2 VGND 2e-17} {x y 1e-16} {x VGND 3e-16}} {n2 y}]
    } -result 2.2e-16

    test hand-1.6 {a netlist line that is neither device nor capacitor fails} -body {
        set folder [temporary_folder]
        try {
            set path [file join $folder cell.spice]
            set channel [open $path w]
            puts $channel ".subckt tspc_hs__nlatch_1 D CLK VGND VNB VPB VPWR Q\nR1 y x 10\n.ends"
            close $channel
            hand::read_cell $path tspc_hs__nlatch_1
        } finally {
            file delete -force $folder
        }
    } -returnCodes error -match glob -result {*"R1 y x 10" is neither a device nor a capacitor}

    # One point: y of tspc_hs__nlatch_1 storing Q = 1, CLK stopped low at
    # ff, 1.95 V and 125 C, on the extracted netlist of build/extracted
    test hand-2.1 {the bench's y time agrees with the hand time within 1.4 times} -body {
        set folder [temporary_folder]
        try {
            set cell tspc_hs__nlatch_1
            set settings [bench::settings [list -corner ff -temp 125 -dir $folder] [list $cell]]
            set hand_result [hand::calculate $settings]
            set nodes_of [dict create $cell [retention::dynamic_nodes [schematic $cell]]]
            set slew_of [dict create $cell [expr {[retention::clock_slew $retention::liberty $cell] * 1e-9}]]
            lassign [retention::simulate $settings [list $cell] $nodes_of $slew_of \
                [list [list $cell clk_low q1_held]]] lines count
            set found [lsearch -all -inline -index 6 $lines y]
            if {[llength $found] != 1 || [lindex $found 0 8] ne "moved"} {
                error "no single moved line of y: $lines"
            }
            set bench_ns [lindex $found 0 7]
            set hand_ns [expr {[dict get $hand_result time] * 1e9}]
            puts [format "retention_hand: y of %s at ff and 125 C, hand %.1f ns, bench %.1f ns" $cell $hand_ns $bench_ns]
            list $count [dict get $hand_result nodes] [dict get $hand_result off] [hand::agrees $hand_ns $bench_ns]
        } finally {
            file delete -force $folder
        }
    } -result {1 {n2 y} X4 1}

    # Comparison of later runs with the committed report
    proc compare_with {changes {drop {}}} {
        set folder [temporary_folder]
        try {
            set lines {}
            foreach line [retention::report_lines [case retention_report.txt]] {
                set key [join [lrange $line 1 6]]
                if {$key eq $drop} continue
                if {[dict exists $changes $key]} {
                    set line [lreplace $line 7 8 {*}[dict get $changes $key]]
                }
                lappend lines [join $line]
            }
            set path [file join $folder results.txt]
            set channel [open $path w]
            puts $channel [join $lines \n]
            close $channel
            retention::compare [case retention_report.txt] [list $path]
            return pass
        } finally {
            file delete -force $folder
        }
    }

    test compare-1.1 {the same lines pass} -body {
        compare_with {}
    } -output {*agree*} -match glob -result pass

    test compare-1.2 {a time 0.9 % longer passes} -body {
        compare_with {{tspc_hs__nlatch_1 ff 125 clk_low q1_held y} {377.74 moved}}
    } -output {*agree*} -match glob -result pass

    test compare-1.3 {a time 1.1 % longer fails} -body {
        compare_with {{tspc_hs__nlatch_1 ff 125 clk_low q1_held y} {378.49 moved}}
    } -returnCodes error -match glob -result {*378.49 ns moved against 374.37 ns*}

    test compare-1.4 {a time 1.1 % shorter fails} -body {
        compare_with {{tspc_hs__nlatch_1 ff 125 clk_low q1_held y} {370.25 moved}}
    } -returnCodes error -match glob -result {*370.25 ns moved against 374.37 ns*}

    test compare-1.5 {another state fails} -body {
        compare_with {{tspc_hs__nlatch_1 ff 125 clk_low q1_held y} {374.37 wrong_q}}
    } -returnCodes error -match glob -result {*wrong_q against*}

    test compare-1.6 {a line that the runs lack fails} -body {
        compare_with {} {tspc_hs__platch_1 ff 125 clk_high q0_D_rise y}
    } -returnCodes error -match glob -result {*is in no results file*}

    test compare-1.7 {a line that the report lacks fails} -setup {
        set folder [temporary_folder]
    } -body {
        set path [file join $folder results.txt]
        set channel [open $path w]
        puts $channel "retention tspc_hs__dff_1 ff 125 clk_low q1_held y2 533.10 moved"
        close $channel
        retention::compare [case retention_report.txt] [list $path]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*tspc_hs__dff_1 ff 125 clk_low q1_held y2 is not in*}

    test compare-2.1 {a comparison narrowed to one cell leaves the report's others out} -setup {
        set folder [temporary_folder]
    } -body {
        set path [file join $folder results.txt]
        set channel [open $path w]
        foreach line [retention::report_lines [case retention_report.txt]] {
            if {[lindex $line 1] eq "tspc_hs__nlatch_1"} {puts $channel [join $line]}
        }
        close $channel
        retention::compare [case retention_report.txt] [list -cells tspc_hs__nlatch_1 $path]
    } -cleanup {
        file delete -force $folder
    } -output {retention: 2 results agree*} -match glob -result {}

    test compare-2.2 {a narrowed comparison still fails a line of that cell that the runs lack} -setup {
        set folder [temporary_folder]
    } -body {
        set path [file join $folder results.txt]
        set channel [open $path w]
        foreach line [lrange [lsearch -all -inline -index 1 [retention::report_lines [case retention_report.txt]] tspc_hs__nlatch_1] 1 end] {
            puts $channel [join $line]
        }
        close $channel
        retention::compare [case retention_report.txt] [list -cells tspc_hs__nlatch_1 $path]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*is in no results file*}

    test compare-2.3 {a narrowed comparison of a cell that the report lacks fails} -body {
        retention::compare [case retention_report.txt] [list -cells tspc_hs__dffr_1 [case retention_report.txt]]
    } -returnCodes error -match glob -result {*holds no result of tspc_hs__dffr_1*}

    test runs-2.1 {a held pin keeps its level in every run and is never toggled} -setup {
        dict set arcs::cells held_test [dict merge [dict get $arcs::cells tspc_hs__dff_1] \
            {inputs {D CLK RESET_B} held {RESET_B 1}}]
    } -body {
        set runs [retention::runs held_test [retention::dynamic_nodes [schematic tspc_hs__dff_1]]]
        list [lsort -unique [lmap entry $runs {dict get $entry start RESET_B}]] \
             [lsort -unique [lmap entry $runs {dict get $entry toggled}]] [llength $runs]
    } -cleanup {
        dict unset arcs::cells held_test
    } -result {1 {{} D} 8}

    test compare-1.8 {the lowest clock of the report} -body {
        format %.3f [retention::lowest_clock [case retention_report.txt]]
    } -result 5.546

    test phase-1.1 {the held phase of the report in ns, for the characteriser} -body {
        retention::main [list -held-phase [case retention_report.txt]]
    } -output "90.15\n"

    test phase-1.2 {the held phase needs exactly one report} -body {
        retention::main {-held-phase}
    } -returnCodes error -match glob -result {*-held-phase needs one report*}

    cleanupTests
}
namespace delete retention_test
