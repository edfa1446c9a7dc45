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
        char::main {-corners ff tspc_hs__dff_1}
    } -returnCodes error -match glob -result {*unknown corner ff*}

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
            set edge {energy {1e-15 2e-15 3e-15 4e-15 5e-15} charge {1e-15 1.8e-15 1e-15 1e-15 1e-15}}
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
                [dict create tspc_hs__nlatch_1 $results] [file join $root lef {{cell}.lef}]]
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

    # Committed Liberty
    test committed-1.1 {both corners are read and carry every central cell} -body {
        set found {}
        foreach corner {tt_025C_1v80 ss_100C_1v60} {
            set library [liberty::read [file join $root lib tspc_hs__$corner.lib]]
            lappend found [lsort [lmap cell [liberty::cells $library] {lindex [dict get $cell name] 0}]]
        }
        set found
    } -result {{tspc_hs__dff_1 tspc_hs__nand2_nlatch_1 tspc_hs__nlatch_1 tspc_hs__platch_1} {tspc_hs__dff_1 tspc_hs__nand2_nlatch_1 tspc_hs__nlatch_1 tspc_hs__platch_1}}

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
