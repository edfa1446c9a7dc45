#------------------------------------------------------------------------------
# characterise.test
# Stimulus, jobs and Liberty writing of the characteriser
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval characterise_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root scripts characterise.tcl]]
    uplevel #0 [list source [file join $root scripts liberty.tcl]]

    source [file join [file dirname [file normalize [info script]]] common.tcl]

    proc rounded {values} {
        set result {}
        foreach value $values {lappend result [format %.4g $value]}
        return $result
    }

    # Stimulus
    test ramp-1.1 {a 20-80 slew of 0.6 ns is a 1 ns ramp} -body {
        format %.4g [char::ramp 0.6e-9]
    } -result 1e-09

    test pwl-1.1 {one rising edge centred on its time} -body {
        rounded [char::pwl 0 {{1e-9 1 0.6e-9}} 1.8]
    } -result {0 0 5e-10 0 1.5e-09 1.8}

    test pwl-1.2 {an edge to the level already held adds nothing} -body {
        rounded [char::pwl 1 {{1e-9 1 0.6e-9}} 1.8]
    } -result {0 1.8}

    test pwl-1.3 {overlapping edges of one input fail} -body {
        char::pwl 0 {{1e-9 1 0.6e-9} {1.2e-9 0 0.6e-9}} 1.8
    } -returnCodes error -match glob -result {*overlap*}

    test pwl-1.4 {with pulses, a pulse narrower than its ramps is a triangle of the same middle width} -body {
        # 1 ns ramps, middles at 1.0 and 1.4 ns: the ramps meet at 1.2 ns, 0.3 of VDD
        set points [char::pwl 1 {{1e-9 0 0.6e-9} {1.4e-9 1 0.6e-9}} 1.8 1]
        set wave [list [lmap {time level} $points {set time}] [lmap {time level} $points {set level}]]
        list [rounded $points] [rounded [measure::crossings $wave 0.9 fall]] [rounded [measure::crossings $wave 0.9 rise]]
    } -result {{0 1.8 5e-10 1.8 1.2e-09 0.54 1.9e-09 1.8} 1e-09 1.4e-09}

    test pwl-1.5 {with pulses, a pulse wider than its ramps keeps both ramps whole} -body {
        rounded [char::pwl 1 {{1e-9 0 0.6e-9} {2.4e-9 1 0.6e-9}} 1.8 1]
    } -result {0 1.8 5e-10 1.8 1.5e-09 0 1.9e-09 0 2.9e-09 1.8}

    test pwl-1.6 {with pulses, an edge that begins before the one ahead still fails} -body {
        char::pwl 1 {{1e-9 0 0.3e-9} {1.1e-9 1 0.9e-9}} 1.8 1
    } -returnCodes error -match glob -result {*overlap*}

    test edges-1.1 {path changes one step apart, then the measured change} -body {
        lassign [char::edges {start {CLK 0 D 0} path {{CLK 1} {D 1}}} {{CLK 0 0.0 1e-11}} 0.0005] edges origin
        list [rounded $origin] [rounded [lindex [dict get $edges CLK] end 0]]
    } -result {3.008e-09 3.008e-09}

    test edges-1.2 {a slow measured edge starts after the last path change has settled} -body {
        lassign [char::edges {start {CLK 0 D 0} path {{D 1}}} {{D 0 0.0 1.5e-9}} 0.0005] edges origin
        rounded $origin
    } -result 3.25e-09

    test edges-1.3 {a heavy load lengthens the step to 2.4 ns} -body {
        lassign [char::edges {start {CLK 0} path {{CLK 1}}} {{CLK 0 0.0 1e-11}} 0.06] edges origin
        rounded $origin
    } -result 4.808e-09

    test changes-1.1 {a setup puts the data change first} -body {
        set check {data {D 1} clock {CLK 0}}
        lmap change [char::constraint_changes $check setup_falling 1e-10 1e-11 2e-11] {
            list [lindex $change 0] [format %.3g [lindex $change 2]]
        }
    } -result {{D 0} {CLK 1e-10}}

    test changes-1.2 {a negative hold puts the data change first as well} -body {
        set check {data {D 1} clock {CLK 1}}
        lmap change [char::constraint_changes $check hold_rising -5e-11 1e-11 2e-11] {
            list [lindex $change 0] [format %.3g [lindex $change 2]]
        }
    } -result {{D 0} {CLK 5e-11}}

    test changes-1.4 {a recovery puts the released pin first, a positive removal the clock} -body {
        set check {data {RESET_B 1} clock {CLK 1}}
        lmap type {recovery_rising removal_rising} {
            lmap change [char::constraint_changes $check $type 5e-11 1e-11 2e-11] {
                list [lindex $change 0] [format %.3g [lindex $change 2]]
            }
        }
    } -result {{{RESET_B 0} {CLK 5e-11}} {{RESET_B 5e-11} {CLK 0}}}

    test changes-1.3 {a positive hold puts the clock change first} -body {
        set check {data {D 1} clock {CLK 1}}
        lmap change [char::constraint_changes $check hold_rising 5e-11 1e-11 2e-11] {
            list [lindex $change 0] [format %.3g [lindex $change 2]]
        }
    } -result {{D 5e-11} {CLK 0}}

    # Bends along the slew axis, delays in s
    test bend-1.1 {a straight table needs no point} -body {
        char::bend_points {0.1 0.2 0.3} {{1e-10 2e-10} {2e-10 3e-10} {3e-10 4e-10}}
    } -result {}

    test bend-1.2 {a bend just past the limit adds the middles about it} -body {
        # Line value 2e-10 at the middle; 2.29e-10 departs by 0.1 of (2.29e-10 + 0.05 ns + 2 ps)
        char::bend_points {0.1 0.2 0.4} {{1e-10} {2.29e-10} {4e-10}}
    } -result {0.141 0.283}

    test bend-1.3 {a bend just short of the limit adds nothing} -body {
        char::bend_points {0.1 0.2 0.4} {{1e-10} {2.27e-10} {4e-10}}
    } -result {}

    test bend-1.4 {the sharpest load column decides, in either order} -body {
        list [char::bend_points {0.1 0.2 0.4} {{1e-10 1e-10} {2e-10 3e-10} {4e-10 4e-10}}] \
             [char::bend_points {0.1 0.2 0.4} {{1e-10 1e-10} {3e-10 2e-10} {4e-10 4e-10}}]
    } -result {{0.141 0.283} {0.141 0.283}}

    test bend-1.5 {rows of unequal length fail} -body {
        char::bend_points {0.1 0.2 0.4} {{1e-10 1e-10} {2e-10} {4e-10 4e-10}}
    } -returnCodes error -match glob -result {*differ in length*}

    test bend-1.6 {fewer than three slews fail} -body {
        char::bend_points {0.1 0.2} {{1e-10} {2e-10}}
    } -returnCodes error -match glob -result {*at least three*}

    # Cells and jobs
    test cells-1.1 {a cell with no sequences fails} -body {
        char::main {-corners tt sky130_fd_sc_nokit__dfxtp_1}
    } -returnCodes error -match glob -result {*no sequences for sky130_fd_sc_nokit__dfxtp_1*}

    test cells-1.2 {an unknown corner fails} -body {
        char::main {-corners nocorner -clock-transition 0.3 -held-phase 90 tspc_hs__dff_1}
    } -returnCodes error -match glob -result {*unknown corner nocorner*}

    test cells-1.3 {a missing netlist fails} -body {
        char::jobs tspc_hs__dff_1 tt /nonexistent/{cell}.spice /tmp 600
    } -returnCodes error -match glob -result {*no netlist*}

    test cells-1.4 {jobs split a cell into parts no larger than the part size, largest first} -body {
        set folder [temporary_folder]
        set netlist [file join $folder tspc_hs__nand2_nlatch_1.spice]
        close [open $netlist w]
        try {
            set jobs [char::jobs tspc_hs__nand2_nlatch_1 tt [file join $folder {{cell}.spice}] $folder 600]
            set weights [lmap job $jobs {dict get $job weight}]
            list [expr {[llength $jobs] > 1}] [expr {$weights eq [lsort -integer -decreasing $weights]}]
        } finally {
            file delete -force $folder
        }
    } -result {1 1}

    test cells-1.5 {the port order comes from the subcircuit line} -body {
        set folder [temporary_folder]
        set netlist [file join $folder cell.spice]
        set channel [open $netlist w]
        puts $channel "* test\n.subckt tspc_hs__dff_1 D CLK VGND\n+ VNB VPB VPWR Q\nX0 a b c d nfet\n.ends"
        close $channel
        try {char::ports $netlist tspc_hs__dff_1} finally {file delete -force $folder}
    } -result {D CLK VGND VNB VPB VPWR Q}

    test cells-1.6 {a netlist without the cell fails} -body {
        set folder [temporary_folder]
        set netlist [file join $folder cell.spice]
        set channel [open $netlist w]
        puts $channel ".subckt other A Y\n.ends"
        close $channel
        try {char::ports $netlist tspc_hs__dff_1} finally {file delete -force $folder}
    } -returnCodes error -match glob -result {*no subcircuit tspc_hs__dff_1*}

    # ngspice session
    test session-1.1 {a deck that cannot load its models fails} -body {
        set folder [temporary_folder]
        try {
            ngspice::start $folder "* broken\n.include /nonexistent/models.spice\nv1 a 0 1\nr1 a 0 1k\n.end"
        } finally {
            file delete -force $folder
        }
    } -returnCodes error -match glob -result {ngspice:*}

    # Liberty writing, from made-up results of tspc_hs__nlatch_1
    proc made_up_results {} {
        set grid {}
        foreach slew {1 2 3 4 5} {
            set row {}
            foreach load {1 2 3 4 5} {lappend row [expr {($slew * 10 + $load) * 1e-12}]}
            lappend grid $row
        }
        set results [dict create]
        foreach key {{delay 0 rise} {delay 0 fall} {delay 1 rise} {delay 1 fall}} {
            dict set results $key [dict create slews {0.01 0.04 0.15 0.5 1.5} delay $grid slew $grid energy $grid states {}]
        }
        foreach key {{constraint 0 rise} {constraint 0 fall} {constraint 1 rise} {constraint 1 fall}} {
            dict set results $key {{0.1 0.2 0.3} {0.4 0.5 0.6} {0.7 0.8 0.9}}
        }
        foreach pin {D CLK} {
            set edge {energy {1e-15 2e-15 3e-15 4e-15 5e-15} charge 1.8e-15}
            dict set results [list quiet $pin] [dict create rise $edge fall $edge]
        }
        foreach index {0 1 2 3} {
            dict set results [list leakage $index] [expr {($index + 1) * 1e-9}]
        }
        return $results
    }

    proc written {results} {
        variable root
        set folder [temporary_folder]
        try {
            set path [file join $folder test.lib]
            set channel [open $path w]
            puts $channel [char::liberty tspc_hs tt tspc_hs__nlatch_1 \
                [dict create tspc_hs__nlatch_1 $results] [file join $root lef {{cell}.lef}] \
                [dict create tspc_hs__nlatch_1 0.412]]
            close $channel
            return [liberty::read $path]
        } finally {
            file delete -force $folder
        }
    }

    proc written_cell {} {
        return [liberty::cell [written [made_up_results]] tspc_hs__nlatch_1]
    }

    test liberty-1.1 {delays are written in ns at their grid place} -body {
        set cell [written_cell]
        set pin [lindex [liberty::groups $cell pin Q] 0]
        set timing [lindex [liberty::groups $pin timing] 0]
        set table [liberty::table [lindex [liberty::groups $timing cell_rise] 0]]
        format %.4g [lindex [dict get $table values] 1 2]
    } -result 0.023

    test liberty-1.2 {leakage is written in nW and the cell figure is the mean} -body {
        set cell [written_cell]
        list [liberty::attribute $cell cell_leakage_power] \
            [liberty::attribute [lindex [liberty::groups $cell leakage_power] 3] value]
    } -result {2.5 4}

    test liberty-1.3 {pin capacitance is the charge at the second slew over VDD, in pF} -body {
        set cell [written_cell]
        format %.4g [liberty::attribute [lindex [liberty::groups $cell pin D] 0] capacitance]
    } -result 0.001

    test liberty-1.4 {constraint tables keep data slew in rows} -body {
        set cell [written_cell]
        set pin [lindex [liberty::groups $cell pin D] 0]
        set timing [lindex [liberty::groups $pin timing] 0]
        set table [liberty::table [lindex [liberty::groups $timing rise_constraint] 0]]
        list [liberty::attribute $timing timing_type] [dict get $table index_1] [lindex [dict get $table values] 2 0]
    } -result {setup_falling {0.01 0.15 1.5} 0.7}

    test liberty-1.5 {the area is the LEF size} -body {
        format %.4g [liberty::attribute [written_cell] area]
    } -result 14.39

    test liberty-1.6 {a missing result fails} -body {
        set results [dict remove [made_up_results] {leakage 2}]
        written $results
    } -returnCodes error -match glob -result {*leakage 2*}

    test liberty-1.7 {a LEF without the cell fails} -body {
        char::area [file join $root lef tspc_hs__dff_1.lef] tspc_hs__nlatch_1
    } -returnCodes error -match glob -result {*no MACRO tspc_hs__nlatch_1*}

    # Liberty writing of the flip-flop with reset, from made-up results
    proc dffr_results {} {
        set grid {}
        foreach slew {1 2 3 4 5} {
            set row {}
            foreach load {1 2 3 4 5} {lappend row [expr {($slew * 10 + $load) * 1e-12}]}
            lappend grid $row
        }
        set results [dict create]
        foreach key {{delay 0 rise} {delay 0 fall} {delay 1 fall}} {
            dict set results $key [dict create slews {0.01 0.04 0.15 0.5 1.5} delay $grid slew $grid energy $grid states {}]
        }
        foreach key {{constraint 0 rise} {constraint 0 fall} {constraint 1 rise} {constraint 1 fall} {constraint 2 rise}} {
            dict set results $key {{0.1 0.2 0.3} {0.4 0.5 0.6} {0.7 0.8 0.9}}
        }
        dict set results {constraint 3 rise} {{-0.05 -0.06 -0.07} {-0.08 -0.09 -0.1} {-0.11 -0.12 -0.13}}
        dict set results {constraint 4 fall} {0.104 0.216 0.626}
        foreach pin {D CLK RESET_B} {
            set edge {energy {1e-15 2e-15 3e-15 4e-15 5e-15} charge 1.8e-15}
            dict set results [list quiet $pin] [dict create rise $edge fall $edge]
        }
        foreach index {0 1 2 3 4 5 6 7} {
            dict set results [list leakage $index] [expr {($index + 1) * 1e-9}]
        }
        return $results
    }

    # Library of the given cells, written with a stand-in LEF, and its path
    proc dffr_library {folder cells results} {
        set lef [file join $folder tspc_hs__dffr_1.lef]
        set channel [open $lef w]
        puts $channel "MACRO tspc_hs__dffr_1\n  SIZE 10.080 BY 3.330 ;\nEND tspc_hs__dffr_1"
        close $channel
        variable root
        file copy -force [file join $root lef tspc_hs__nlatch_1.lef] $folder
        set path [file join $folder test.lib]
        set channel [open $path w]
        puts $channel [char::liberty tspc_hs tt $cells $results \
            [file join $folder {{cell}.lef}] [dict create tspc_hs__dffr_1 0.523 tspc_hs__nlatch_1 0.412]]
        close $channel
        return $path
    }

    proc dffr_written {} {
        set folder [temporary_folder]
        try {
            set path [dffr_library $folder tspc_hs__dffr_1 [dict create tspc_hs__dffr_1 [dffr_results]]]
            return [liberty::cell [liberty::read $path] tspc_hs__dffr_1]
        } finally {
            file delete -force $folder
        }
    }

    proc names {groups} {
        return [lmap group $groups {lindex [dict get $group name] 0}]
    }

    proc timing_groups {cell pin} {
        return [liberty::groups [lindex [liberty::groups $cell pin $pin] 0] timing]
    }

    test reset-2.1 {the ff group clears on RESET_B low} -body {
        set ff [lindex [liberty::groups [dffr_written] ff] 0]
        list [dict get $ff name] [dict get $ff attributes]
    } -result {{IQ IQ_N} {clocked_on CLK next_state D clear !RESET_B}}

    test reset-2.2 {Q has a positive unate clear arc from RESET_B with falling tables only} -body {
        set found {}
        foreach timing [timing_groups [dffr_written] Q] {
            if {[liberty::attribute $timing related_pin] ne "RESET_B"} continue
            lappend found [liberty::attribute $timing timing_type] [liberty::attribute $timing timing_sense] \
                [lmap group [dict get $timing groups] {dict get $group type}] \
                [format %.4g [lindex [dict get [liberty::table [lindex [liberty::groups $timing cell_fall] 0]] values] 1 2]]
        }
        set found
    } -result {clear positive_unate {cell_fall fall_transition} 0.023}

    test reset-2.3 {RESET_B has recovery and removal against CLK, and a low pulse width of its own} -body {
        lmap timing [timing_groups [dffr_written] RESET_B] {
            list [liberty::attribute $timing related_pin] [liberty::attribute $timing timing_type] \
                [lmap group [dict get $timing groups] {list [dict get $group type] [dict get $group name]}]
        }
    } -result {{CLK recovery_rising {{rise_constraint constraint_3x3}}} {CLK removal_rising {{rise_constraint constraint_3x3}}} {RESET_B min_pulse_width {{fall_constraint pulse_3}}}}

    test reset-2.4 {recovery and removal keep data slew in rows; the pulse width runs over the data slews} -body {
        set timings [timing_groups [dffr_written] RESET_B]
        set removal [liberty::table [lindex [liberty::groups [lindex $timings 1] rise_constraint] 0]]
        set pulse [liberty::table [lindex [liberty::groups [lindex $timings 2] fall_constraint] 0]]
        list [dict get $removal index_1] [dict get $removal index_2] [lindex [dict get $removal values] 2 0] \
            [dict get $pulse index_1] [dict get $pulse index_2] [dict get $pulse values]
    } -result {{0.01 0.15 1.5} {0.01 0.1 0.5} -0.11 {0.01 0.15 1.5} {} {0.104 0.216 0.626}}

    test reset-2.5 {the pulse template is written only into a library with a pulse width} -body {
        set folder [temporary_folder]
        try {
            set both [dffr_library $folder {tspc_hs__nlatch_1 tspc_hs__dffr_1} \
                [dict create tspc_hs__nlatch_1 [made_up_results] tspc_hs__dffr_1 [dffr_results]]]
            set file [file join $folder both.lib]
            file rename $both $file
            set alone [dffr_library $folder tspc_hs__nlatch_1 [dict create tspc_hs__nlatch_1 [made_up_results]]]
            lmap path [list $file $alone] {
                names [liberty::groups [liberty::read $path] lu_table_template]
            }
        } finally {
            file delete -force $folder
        }
    } -result {{delay_5x5 constraint_3x3 pulse_3} {delay_5x5 constraint_3x3}}

    test reset-2.6 {eight leakage conditions, and a missing pulse width result fails} -body {
        list [llength [liberty::groups [dffr_written] leakage_power]] \
            [catch {dffr_library [temporary_folder] tspc_hs__dffr_1 \
                [dict create tspc_hs__dffr_1 [dict remove [dffr_results] {constraint 4 fall}]]} message] \
            [string match {*constraint 4 fall*} $message]
    } -result {8 1 1}

    test reset-2.7 {OpenSTA and Yosys read the written Liberty without a warning} -body {
        set folder [temporary_folder]
        try {
            set path [dffr_library $folder tspc_hs__dffr_1 [dict create tspc_hs__dffr_1 [dffr_results]]]
            set script [file join $folder read.tcl]
            set channel [open $script w]
            puts $channel "read_liberty $path\nputs \"cells \[llength \[get_lib_cells */*\]\]\""
            close $channel
            list [exec sta -no_init -no_splash -exit $script 2>@1] [exec yosys -q -p "read_liberty -lib $path" 2>@1]
        } finally {
            file delete -force $folder
        }
    } -result {{cells 1} {}}

    # CLK max_transition from the clock race report
    variable report [file join $root tests cases max_transition_race.txt]

    proc clock_pins {cell} {
        set result {}
        foreach pin [liberty::groups $cell pin] {
            lappend result [list [lindex [dict get $pin name] 0] [liberty::attribute $pin clock ""] \
                [liberty::attribute $pin max_transition ""]]
        }
        return $result
    }

    test clock-1.1 {the clock pin carries the cell's own limit, a data pin the data limit} -body {
        clock_pins [written_cell]
    } -result {{D {} 1.5} {CLK true 0.412} {Q {} {}}}

    test clock-1.2 {a clocked cell without a limit fails} -body {
        char::liberty tspc_hs tt tspc_hs__nlatch_1 [dict create tspc_hs__nlatch_1 [made_up_results]] \
            [file join $root lef {{cell}.lef}] [dict create tspc_hs__dff_1 0.412]
    } -returnCodes error -result {characterise: no CLK max_transition for tspc_hs__nlatch_1}

    test clock-1.3 {each clocked cell takes its own least margin from the report} -body {
        set cells {tspc_test__flop_1 tspc_test__latch_1 sky130_fd_sc_hs__inv_1}
        dict set arcs::cells tspc_test__flop_1 [dict get $arcs::cells tspc_hs__dff_1]
        dict set arcs::cells tspc_test__latch_1 [dict get $arcs::cells tspc_hs__nlatch_1]
        try {
            char::clock_limits $cells $report ""
        } finally {
            dict unset arcs::cells tspc_test__flop_1
            dict unset arcs::cells tspc_test__latch_1
        }
    } -result {tspc_test__flop_1 0.412 tspc_test__latch_1 0.350}

    test clock-1.4 {a clocked cell that the report lacks fails} -body {
        char::clock_limits {tspc_hs__dff_1 sky130_fd_sc_hs__inv_1} $report ""
    } -returnCodes error -match glob -result {characterise: the clock race report */max_transition_race.txt has no margin of tspc_hs__dff_1}

    test clock-1.5 {a missing report fails before any simulation} -body {
        char::main [list -corners tt -max-transition [file join $root tests cases no_such_report.txt] tspc_hs__dff_1]
    } -returnCodes error -match glob -result {max_transition: cannot read the clock race report */no_such_report.txt}

    test clock-1.6 {a clocked cell with neither option fails, cells without a clock need none} -body {
        list [catch {char::clock_limits {sky130_fd_sc_hs__inv_1 tspc_hs__dff_1} "" ""} message] $message \
            [char::clock_limits {sky130_fd_sc_hs__inv_1 sky130_fd_sc_hs__nand2_1} "" ""]
    } -result {1 {characterise: no -max-transition report names the CLK limit of tspc_hs__dff_1} {}}

    test clock-1.7 {one given figure serves every clocked cell, and must be a positive number} -body {
        list [char::clock_limits {sky130_fd_sc_hs__dfxtp_1 sky130_fd_sc_hs__dlxtp_1} "" 1.0] \
            [catch {char::clock_limits {sky130_fd_sc_hs__dfxtp_1} "" 0} message] $message
    } -result {{sky130_fd_sc_hs__dfxtp_1 1.0 sky130_fd_sc_hs__dlxtp_1 1.0} 1 {characterise: -clock-transition "0" is not a positive number of ns}}

    test clock-1.8 {the report and a figure together fail} -body {
        char::clock_limits {tspc_hs__dff_1} $report 1.0
    } -returnCodes error -result {characterise: -max-transition and -clock-transition exclude each other}

    test clock-1.9 {a missing report fails for cells without a clock as well} -body {
        char::clock_limits {sky130_fd_sc_hs__inv_1} [file join $root tests cases no_such_report.txt] ""
    } -returnCodes error -match glob -result {max_transition: cannot read the clock race report */no_such_report.txt}

    # Held phases of clocked cells
    proc held_levels {spec} {
        lassign [dict get $spec storage] kind key enable
        if {$kind eq "ff"} {return {0 1}}
        return [expr {$enable eq "!CLK" ? 1 : 0}]
    }

    # Sequences of a cell whose CLK sits at a held level when the measured
    # change comes, without a CLK edge in their path
    proc held_from_start {cell} {
        set spec [dict get $arcs::cells $cell]
        set sequences {}
        foreach arc [dict get $spec delays] {
            foreach edge {rise fall} {
                if {[dict exists $arc $edge]} {lappend sequences {*}[dict get $arc $edge]}
            }
        }
        foreach constraint [dict get $spec constraints] {
            foreach edge {rise fall} {
                if {[dict exists $constraint $edge]} {lappend sequences {*}[dict get $constraint $edge]}
            }
        }
        dict for {pin edges} [dict get $spec quiet] {
            lappend sequences {*}[dict get $edges rise] {*}[dict get $edges fall]
        }
        foreach state [dict get $spec leakage] {
            lappend sequences {*}[char::leakage_sequences $state]
        }
        set found {}
        foreach sequence $sequences {
            set level [dict get $sequence start CLK]
            set edges 0
            foreach change [dict get $sequence path] {
                if {[dict exists $change CLK]} {
                    set level [dict get $change CLK]
                    incr edges
                }
            }
            if {$level in [held_levels $spec] && !$edges} {lappend found $sequence}
        }
        return $found
    }

    test sequences-1.1 {no sequence of a clocked cell takes a held phase from the DC operating point} -body {
        lmap cell {tspc_hs__nlatch_1 tspc_hs__platch_1 tspc_hs__dff_1 tspc_hs__nand2_nlatch_1 tspc_hs__dffr_1} {
            llength [held_from_start $cell]
        }
    } -result {0 0 0 0 0}

    test sequences-1.2 {a sequence that starts in a held phase is found} -body {
        set saved [dict get $arcs::cells tspc_hs__nlatch_1]
        try {
            dict set arcs::cells tspc_hs__nlatch_1 quiet D rise {{start {CLK 0 D 0} path {} event {D 1}}}
            held_from_start tspc_hs__nlatch_1
        } finally {
            dict set arcs::cells tspc_hs__nlatch_1 $saved
        }
    } -result {{start {CLK 0 D 0} path {} event {D 1}}}

    # Constraint sequences of every cell, each checked for a full clock cycle
    # in its start state; the count checked of each cell that has any
    test steady-1.1 {every constraint sequence of every cell starts with a full clock cycle} -body {
        set checked [dict create]
        dict for {cell spec} $arcs::cells {
            foreach constraint [dict get $spec constraints] {
                foreach edge {rise fall} {
                    if {![dict exists $constraint $edge]} continue
                    foreach check [dict get $constraint $edge] {
                        char::steady_start $cell $spec $check
                        dict incr checked $cell
                    }
                }
            }
        }
        lsort -stride 2 $checked
    } -result {sky130_fd_sc_hs__dfrtp_1 10 sky130_fd_sc_hs__dfxtp_1 6 sky130_fd_sc_hs__dlxtp_1 4 tspc_hs__dff_1 6 tspc_hs__dff_2 6 tspc_hs__dff_4 6 tspc_hs__dffr_1 10 tspc_hs__nand2_nlatch_1 12 tspc_hs__nlatch_1 4 tspc_hs__platch_1 4}

    test steady-1.2 {the nand2 setup of a rising A runs CLK high, low and high before A rises} -body {
        foreach constraint [dict get $arcs::cells tspc_hs__nand2_nlatch_1 constraints] {
            if {[dict get $constraint pin] eq "A" && [dict get $constraint type] eq "setup_falling"} {
                return [dict get [lindex [dict get $constraint rise] 0] path]
            }
        }
    } -result {{CLK 1} {CLK 0} {CLK 1}}

    # Made-up checks of a latch whose CLK starts low
    proc steady_of {path} {
        char::steady_start tspc_test__latch_1 {clock CLK} [dict create start {CLK 0 D 0} path $path]
    }

    test steady-1.3 {one clock edge before the measured one fails} -body {
        steady_of {{CLK 1}}
    } -returnCodes error -match glob -result {*tspc_test__latch_1 starts with "{CLK 1}", not a full cycle of CLK*}

    test steady-1.4 {a cycle that moves another pin with the clock fails} -body {
        steady_of {{CLK 1 D 1} {CLK 0}}
    } -returnCodes error -match glob -result {*not a full cycle of CLK*}

    test steady-1.5 {a data change inside the cycle fails, and so does an empty path} -body {
        list [catch {steady_of {{CLK 1} {D 1} {CLK 0}}}] [catch {steady_of {}}]
    } -result {1 1}

    test steady-1.6 {a full cycle passes, with or without changes after it} -body {
        list [steady_of {{CLK 1} {CLK 0}}] [steady_of {{CLK 1} {CLK 0} {D 1} {CLK 1}}]
    } -result {{} {}}

    test steady-1.7 {a cell with constraints and no clock pin fails} -body {
        char::steady_start tspc_test__latch_1 {} {start {CLK 0 D 0} path {{CLK 1} {CLK 0}}}
    } -returnCodes error -match glob -result {*names no clock pin*}

    # Sequences of the flip-flop with reset
    proc dffr {} {
        return [dict get $arcs::cells tspc_hs__dffr_1]
    }

    proc arc_of {spec key value} {
        foreach group [concat [dict get $spec delays] [dict get $spec constraints]] {
            if {[dict get $group $key] eq $value} {return $group}
        }
        error "no $key $value"
    }

    # Level of a pin at the end of a sequence's path
    proc level_after {sequence pin} {
        set level [dict get $sequence start $pin]
        foreach change [dict get $sequence path] {
            if {[dict exists $change $pin]} {set level [dict get $change $pin]}
        }
        return $level
    }

    # D and CLK levels at the end of the path, and the count of rising CLK edges
    proc phase {sequence} {
        set rising 0
        set level [dict get $sequence start CLK]
        foreach change [dict get $sequence path] {
            if {[dict exists $change CLK]} {
                if {[dict get $change CLK] && !$level} {incr rising}
                set level [dict get $change CLK]
            }
        }
        return [list D [level_after $sequence D] CLK $level rising $rising]
    }

    test reset-1.1 {the clear arc falls from Q high in both clock phases and with either D} -body {
        set arc [arc_of [dffr] type clear]
        list [dict get $arc related] [dict get $arc sense] [dict exists $arc rise] \
            [lmap sequence [dict get $arc fall] {
                list [dict get $sequence start D] [dict get $sequence start RESET_B] [phase $sequence] [dict get $sequence event]
            }]
    } -result {RESET_B positive_unate 0 {{1 1 {D 1 CLK 0 rising 1} {RESET_B 0}} {1 1 {D 1 CLK 1 rising 2} {RESET_B 0}} {1 1 {D 0 CLK 0 rising 1} {RESET_B 0}} {1 1 {D 0 CLK 1 rising 2} {RESET_B 0}}}}

    test reset-1.2 {recovery and removal release RESET_B about the rising CLK with D high and Q low} -body {
        lmap type {recovery_rising removal_rising} {
            set constraint [arc_of [dffr] type $type]
            set check [lindex [dict get $constraint rise] 0]
            list [dict get $constraint pin] [dict get $constraint related] [dict exists $constraint fall] \
                [dict get $check start] [phase $check] [dict get $check data] [dict get $check clock] \
                [dict get $check criterion] [expr {[dict exists $check output] ? [dict get $check output] : "-"}]
        }
    } -result {{RESET_B CLK 0 {CLK 0 D 1 RESET_B 0} {D 1 CLK 0 rising 1} {RESET_B 1} {CLK 1} {arrives clock} rise} {RESET_B CLK 0 {CLK 0 D 1 RESET_B 0} {D 1 CLK 0 rising 1} {RESET_B 1} {CLK 1} keeps -}}

    test reset-1.3 {the pulse width is a low RESET_B pulse from Q high in both clock phases} -body {
        set constraint [arc_of [dffr] type min_pulse_width]
        list [dict get $constraint pin] [dict get $constraint related] [dict exists $constraint rise] \
            [lmap check [dict get $constraint fall] {
                list [dict get $check start RESET_B] [phase $check] [dict get $check pulse] [dict get $check output]
            }]
    } -result {RESET_B RESET_B 0 {{1 {D 1 CLK 0 rising 1} {RESET_B 0} fall} {1 {D 1 CLK 1 rising 2} {RESET_B 0} fall}}}

    test reset-1.4 {the CLK arc and the D checks are those of tspc_hs__dff_1 with RESET_B held high} -body {
        set ours {}
        foreach group [concat [dict get [dffr] delays] [dict get [dffr] constraints]] {
            if {[dict get $group related] eq "CLK" && [dict get $group pin] ne "RESET_B"} {lappend ours $group}
        }
        set theirs [concat [dict get $arcs::cells tspc_hs__dff_1 delays] [dict get $arcs::cells tspc_hs__dff_1 constraints]]
        set held [regsub -all {\s+} [string map {" RESET_B 1\}" "\}"} $ours] " "]
        list [llength $ours] [expr {$held eq [regsub -all {\s+} $theirs " "]}] \
            [regexp -all {RESET_B 1\}} $ours] [regexp -all {RESET_B 0} $ours]
    } -result {3 1 8 0}

    test reset-1.5 {leakage states are the kit's eight conditions over D, CLK and RESET_B} -body {
        lmap state [dict get [dffr] leakage] {dict get $state when}
    } -result {!D&!CLK&!RESET_B !D&!CLK&RESET_B !D&CLK&!RESET_B !D&CLK&RESET_B D&!CLK&!RESET_B D&!CLK&RESET_B D&CLK&!RESET_B D&CLK&RESET_B}

    test reset-1.6 {each leakage state ends at its own levels} -body {
        set wrong {}
        foreach state [dict get [dffr] leakage] {
            foreach sequence [char::leakage_sequences $state] {
                set levels [list [level_after $sequence D] [level_after $sequence CLK] [level_after $sequence RESET_B]]
                set wanted [lmap term [split [dict get $state when] &] {expr {[string index $term 0] ne "!"}}]
                if {$levels ne $wanted} {lappend wrong [dict get $state when]}
            }
        }
        set wrong
    } -result {}

    test reset-1.7 {RESET_B edges of the input energy leave Q low in both clock phases} -body {
        lmap edge {rise fall} {
            lmap sequence [dict get [dffr] quiet RESET_B $edge] {
                list [dict get $sequence start D] [dict get [phase $sequence] CLK] [dict get $sequence event]
            }
        }
    } -result {{{0 0 {RESET_B 1}} {0 1 {RESET_B 1}}} {{0 0 {RESET_B 0}} {0 1 {RESET_B 0}}}}

    test reset-1.8 {dff_2 and dff_4 are dff_1 with a scaled load axis; the kit's dfrtp_1 is dffr_1} -body {
        set flop [dict get $arcs::cells tspc_hs__dff_1]
        set same 1
        foreach cell {tspc_hs__dff_2 tspc_hs__dff_4} {
            set spec [dict get $arcs::cells $cell]
            if {[lsort [dict keys [dict remove $spec scale]]] ne [lsort [dict keys $flop]]} {set same 0}
            dict for {key value} $flop {
                if {[dict get $spec $key] ne $value} {set same 0}
            }
        }
        list $same \
            [char::cell_loads [dict get $arcs::cells tspc_hs__dff_2]] \
            [char::cell_loads [dict get $arcs::cells tspc_hs__dff_4]] \
            [expr {[dict get $arcs::cells sky130_fd_sc_hs__dfrtp_1] eq [dffr]}]
    } -result {1 {0.001 0.004 0.014 0.04 0.12} {0.002 0.008 0.028 0.08 0.24} 1}

    # Pulse width search on made-up waveforms: the output falls from VDD and
    # ends at level when the pulse is at least as wide as the limit of the
    # start state, set here by the count of its path changes. A run through
    # the held phase also needs the held limit, where one is set.
    variable limits {2 120e-12 3 90e-12}
    variable held_limit 0.0
    variable runs 0
    variable held_runs 0

    proc made_up_transient {before low high session cell corner sequence measured load settle {max_step {}}} {
        variable limits
        variable held_limit
        variable runs
        variable held_runs
        incr runs
        set width [lindex $measured 1 2]
        set limit [dict get $limits [llength [dict get $sequence path]]]
        set origin 5e-9
        set held [expr {$settle >= $char::held_phase}]
        if {$held} {incr held_runs}
        set final [expr {$width >= $limit && (!$held || $width >= $held_limit) ? $low : $high}]
        set end [expr {$origin + $width + $settle + 1e-9}]
        return [dict create origin $origin v:Q [list [list 0 $origin $end] [list $before $before $final]]]
    }

    proc with_waves {levels script {held_limit 0.0}} {
        variable runs
        variable held_runs
        set runs 0
        set held_runs 0
        set [namespace current]::held_limit $held_limit
        rename ::char::transient ::char::simulated_transient
        proc ::char::transient args "[namespace current]::made_up_transient $levels {*}\$args"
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

    proc pulse_check {changes} {
        return [dict create start {CLK 0 D 1 RESET_B 1} path [lrepeat $changes {CLK 1}] pulse {RESET_B 0} output fall]
    }

    test pulse-1.1 {the search closes within 1 ps above the limit in at most 8 plus 12 runs and one held run} -body {
        with_waves {1.8 0.0 1.8} {
            set value [char::pulse_point {} tspc_hs__dffr_1 tt [pulse_check 2] 0.01 {}]
        }
        list [expr {$value >= 120e-12 && $value - 120e-12 <= 1e-12}] [expr {$runs <= 21}] $held_runs
    } -result {1 1 1}

    test pulse-1.9 {a pulse that clears Q but loses it in the held phase widens to the held limit} -body {
        with_waves {1.8 0.0 1.8} {
            set value [char::pulse_point {} tspc_hs__dffr_1 tt [pulse_check 2] 0.01 {}]
        } 135.5e-12
        list [expr {$value >= 135.5e-12 && $value - 135.5e-12 <= 1e-12}] [expr {$held_runs > 1}]
    } -result {1 1}

    test pulse-1.10 {the held run judges Q a held phase after the pulse} -body {
        with_waves {1.8 0.0 1.8} {
            list [char::pulse_holds {} tspc_hs__dffr_1 tt [pulse_check 2] 1e-11 130e-12] \
                [char::pulse_holds {} tspc_hs__dffr_1 tt [pulse_check 2] 1e-11 140e-12]
        } 135.5e-12
    } -result {0 1}

    test pulse-1.2 {a width 1 ps short of the limit fails and one at it passes} -body {
        with_waves {1.8 0.0 1.8} {
            list [char::pulse_passes {} tspc_hs__dffr_1 tt [pulse_check 2] 1e-11 119e-12] \
                [char::pulse_passes {} tspc_hs__dffr_1 tt [pulse_check 2] 1e-11 120e-12]
        }
    } -result {0 1}

    test pulse-1.3 {Q must end below 10 % of VDD: 0.179 V passes, 0.181 V fails} -body {
        list [with_waves {1.8 0.179 1.8} {char::pulse_passes {} tspc_hs__dffr_1 tt [pulse_check 2] 1e-11 200e-12}] \
            [with_waves {1.8 0.181 1.8} {char::pulse_passes {} tspc_hs__dffr_1 tt [pulse_check 2] 1e-11 200e-12}]
    } -result {1 0}

    test pulse-1.4 {the table keeps the wider pulse of two start states, in either order} -body {
        set found {}
        foreach order {{2 3} {3 2}} {
            set constraint [dict create fall [lmap changes $order {pulse_check $changes}]]
            with_waves {1.8 0.0 1.8} {
                set values [char::pulse_table {} tspc_hs__dffr_1 tt $constraint fall]
            }
            lappend found [lmap value $values {expr {$value >= 0.120 && $value - 0.120 <= 0.001}}]
        }
        set found
    } -result {{1 1 1} {1 1 1}}

    test pulse-1.5 {Q that is not high before the pulse fails} -body {
        with_waves {1.2 0.0 1.8} {
            char::pulse_passes {} tspc_hs__dffr_1 tt [pulse_check 2] 1e-11 200e-12
        }
    } -returnCodes error -match glob -result {*not high, before the pulse}

    test pulse-1.6 {a width that never clears fails the search} -body {
        with_waves {1.8 1.8 1.8} {
            char::pulse_point {} tspc_hs__dffr_1 tt [pulse_check 2] 0.01 {}
        }
    } -returnCodes error -match glob -result {min_pulse_width at slew 0.01 ns: measure: the search never passes*}

    test pulse-1.7 {a check with a missing or garbled pulse fails before it simulates} -body {
        set check [pulse_check 2]
        lmap pulse {- {RESET_B} {RESET_B 2} {E 0}} {
            set garbled [expr {$pulse eq "-" ? [dict remove $check pulse] : [dict replace $check pulse $pulse]}]
            with_waves {1.8 0.0 1.8} {
                list [catch {char::pulse_point {} tspc_hs__dffr_1 tt $garbled 0.01 {}} message] \
                    [string match "*needs a pulse*" $message] $runs
            }
        }
    } -result {{1 1 0} {1 1 0} {1 1 0} {1 1 0}}

    test pulse-1.8 {a width of zero or less fails without a run} -body {
        with_waves {1.8 0.0 1.8} {
            list [char::pulse_passes {} tspc_hs__dffr_1 tt [pulse_check 2] 1e-11 0.0] $runs
        }
    } -result {0 0}

    # Sequences of combinational cells
    proc arc_summary {cell} {
        set result {}
        foreach arc [dict get $arcs::cells $cell delays] {
            set when [expr {[dict exists $arc when] ? [dict get $arc when] : "-"}]
            lappend result [list [dict get $arc related] [dict get $arc sense] $when \
                [llength [dict get $arc rise]] [llength [dict get $arc fall]]]
        }
        return $result
    }

    test gates-1.1 {an XOR input has one arc of each sense, each with its condition} -body {
        arc_summary sky130_fd_sc_hs__xor2_1
    } -result {{A positive_unate !B 1 1} {A negative_unate B 1 1} {B positive_unate !A 1 1} {B negative_unate A 1 1}}

    test gates-1.2 {B1 of a21oi_1 keeps three side states in one arc} -body {
        arc_summary sky130_fd_sc_hs__a21oi_1
    } -result {{A1 negative_unate - 1 1} {A2 negative_unate - 1 1} {B1 negative_unate - 3 3}}

    test gates-1.3 {a NAND input is quiet with the other input low and switches with it high} -body {
        set quiet [dict get $arcs::cells sky130_fd_sc_hs__nand2_1 quiet A]
        list [dict get [lindex [dict get $quiet rise] 0] start] [dict get [lindex [dict get $quiet switching rise] 0] start]
    } -result {{A 0 B 0} {A 0 B 1}}

    test gates-1.4 {an inverter input has no quiet edge, only a switching one} -body {
        set quiet [dict get $arcs::cells sky130_fd_sc_hs__inv_1 quiet A]
        list [llength [dict get $quiet rise]] [llength [dict get $quiet switching rise]]
    } -result {0 1}

    test gates-1.5 {a tie cell has no arc and one leakage state with no condition} -body {
        set spec [dict get $arcs::cells sky130_fd_sc_hs__conb_1]
        list [llength [dict get $spec delays]] [dict get $spec leakage]
    } -result {0 {{when {} start {} path {}}}}

    test gates-1.6 {a function naming a pin that is not an input fails} -body {
        arcs::combinational tspc_test__bad {A B} {Y "!(A&C)"}
    } -returnCodes error -match glob -result {*names a pin that is not an input*}

    test gates-1.7 {a pin with neither quiet nor switching edges fails before it simulates} -body {
        char::quiet_table {} sky130_fd_sc_hs__inv_1 tt A {rise {} fall {}}
    } -returnCodes error -match glob -result {*neither quiet nor switching*}

    test gates-1.8 {the load axis is scaled by the cell's drive} -body {
        char::cell_loads [dict get $arcs::cells sky130_fd_sc_hs__buf_4]
    } -result {0.004 0.016 0.056 0.16 0.48}

    # Model lines of a corner
    proc model_section {text process} {
        set folder [temporary_folder]
        try {
            set path [file join $folder sky130.lib.spice]
            set channel [open $path w]
            puts $channel $text
            close $channel
            return [char::models $process $path]
        } finally {
            file delete -force $folder
        }
    }

    test models-1.1 {the kit's ss section gives its parameters and continuous models only} -body {
        set lines [char::models ss]
        list [llength [lsearch -all $lines .param*]] [llength [lsearch -all $lines *continuous/*]] \
            [llength [lsearch -all $lines *corners/*]] [lsearch -inline $lines *parameters_fet_*]
    } -match glob -result {5 9 0 {*continuous/parameters_fet_ss.spice"}}

    test models-1.2 {a section that the library lacks fails} -body {
        char::models nokit
    } -returnCodes error -match glob -result {*has no section nokit}

    test models-1.3 {an include that is neither continuous nor legacy fails} -body {
        model_section ".lib tt\n.include continuous/models_fet.spice\n.include other/models.spice\n.endl tt" tt
    } -returnCodes error -match glob -result {*includes other/models.spice*}

    test models-1.4 {a statement that is not known fails} -body {
        model_section ".lib tt\n.include continuous/models_fet.spice\n.option scale=1e-6\n.endl tt" tt
    } -returnCodes error -match glob -result {*has the line ".option scale=1e-6"*}

    test models-1.5 {a section without continuous models fails} -body {
        model_section ".lib tt\n.include corners/tt.spice\n.endl tt" tt
    } -returnCodes error -match glob -result {*has no continuous models}

    test models-1.6 {a section that never ends fails} -body {
        model_section ".lib tt\n.include continuous/models_fet.spice" tt
    } -returnCodes error -match glob -result {*has no section tt}

    # Liberty writing of a combinational cell, from made-up results
    proc gate_results {cell} {
        set spec [dict get $arcs::cells $cell]
        set grid [lrepeat 5 [lrepeat 5 1e-11]]
        set results [dict create]
        set index 0
        foreach arc [dict get $spec delays] {
            foreach edge {rise fall} {
                dict set results [list delay $index $edge] [dict create slews {0.01 0.04 0.15 0.5 1.5} \
                    delay $grid slew $grid energy $grid states {}]
            }
            incr index
        }
        dict for {pin edges} [dict get $spec quiet] {
            set result [dict create rise {charge 1.8e-15} fall {charge 1.8e-15}]
            if {[llength [dict get $edges rise]]} {
                dict set result rise energy {1e-15 1e-15 1e-15 1e-15 1e-15}
                dict set result fall energy {1e-15 1e-15 1e-15 1e-15 1e-15}
            }
            dict set results [list quiet $pin] $result
        }
        set index 0
        foreach state [dict get $spec leakage] {
            dict set results [list leakage $index] 1e-9
            incr index
        }
        return $results
    }

    proc gate_written {cell} {
        set folder [temporary_folder]
        try {
            set path [file join $folder test.lib]
            set channel [open $path w]
            puts $channel [char::liberty hs_subset tt $cell [dict create $cell [gate_results $cell]] \
                [file join $::env(FLOW_HOME) platforms sky130hs lef sky130_fd_sc_hs_merged.lef] {}]
            close $channel
            return [liberty::cell [liberty::read $path] $cell]
        } finally {
            file delete -force $folder
        }
    }

    test gates-2.1 {an inverter has its function, no state group and no input power} -body {
        set cell [gate_written sky130_fd_sc_hs__inv_1]
        set input [lindex [liberty::groups $cell pin A] 0]
        set output [lindex [liberty::groups $cell pin Y] 0]
        list [llength [liberty::groups $cell ff]] [llength [liberty::groups $cell latch]] \
            [llength [liberty::groups $input internal_power]] [liberty::attribute $output function] \
            [liberty::attribute $output max_capacitance]
    } -result {0 0 0 !A 0.12}

    test gates-2.2 {a NAND input keeps the energy of its quiet edges} -body {
        set cell [gate_written sky130_fd_sc_hs__nand2_1]
        llength [liberty::groups [lindex [liberty::groups $cell pin A] 0] internal_power]
    } -result 1

    test gates-2.3 {XOR timing groups carry their condition as when and sdf_cond} -body {
        set cell [gate_written sky130_fd_sc_hs__xor2_1]
        lmap timing [liberty::groups [lindex [liberty::groups $cell pin X] 0] timing] {
            list [liberty::attribute $timing related_pin] [liberty::attribute $timing when] \
                [liberty::attribute $timing sdf_cond] [liberty::attribute $timing timing_sense]
        }
    } -result {{A !B !B positive_unate} {A B B negative_unate} {B !A !A positive_unate} {B A A negative_unate}}

    test gates-2.4 {a tie cell has a leakage figure and no leakage group} -body {
        set cell [gate_written sky130_fd_sc_hs__conb_1]
        list [liberty::attribute $cell cell_leakage_power] [llength [liberty::groups $cell leakage_power]] \
            [liberty::attribute [lindex [liberty::groups $cell pin HI] 0] function]
    } -result {1 0 1}

    test gates-2.5 {delay tables carry the scaled load axis} -body {
        set cell [gate_written sky130_fd_sc_hs__clkbuf_8]
        set timing [lindex [liberty::groups [lindex [liberty::groups $cell pin X] 0] timing] 0]
        dict get [liberty::table [lindex [liberty::groups $timing cell_rise] 0]] index_2
    } -result {0.007 0.028 0.098 0.28 0.84}

    # Committed Liberty
    test committed-1.1 {every corner is read and carries every central cell} -body {
        set found {}
        foreach corner {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
            set library [liberty::read [file join $root lib tspc_hs__$corner.lib]]
            lappend found [lsort [lmap cell [liberty::cells $library] {lindex [dict get $cell name] 0}]]
        }
        set found
    } -result [lrepeat 3 {tspc_hs__dff_1 tspc_hs__nand2_nlatch_1 tspc_hs__nlatch_1 tspc_hs__platch_1}]

    test committed-1.3 {every subset corner carries the eleven subset cells} -body {
        set found {}
        foreach corner {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95} {
            set library [liberty::read [file join $root lib hs_subset__$corner.lib]]
            lappend found [llength [liberty::cells $library sky130_fd_sc_hs__*]]
        }
        set found
    } -result {11 11 11}

    test committed-1.2 {the NAND2 latch has a setup of falling A against the rising CLK} -body {
        set library [liberty::read [file join $root lib tspc_hs__tt_025C_1v80.lib]]
        set pin [lindex [liberty::groups [liberty::cell $library tspc_hs__nand2_nlatch_1] pin A] 0]
        set found {}
        foreach timing [liberty::groups $pin timing] {
            if {[liberty::attribute $timing timing_type] eq "setup_rising"} {
                lappend found [llength [liberty::groups $timing fall_constraint]] [llength [liberty::groups $timing rise_constraint]]
            }
        }
        set found
    } -result {1 0}
}

cleanupTests
