#------------------------------------------------------------------------------
# kit_compare.test
# Search, windows and Liberty agreement of the kit comparison
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval kit_compare_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root benches kit_compare.tcl]]
    source [file join [file dirname [file normalize [info script]]] common.tcl]

    variable folder {} channel {} path {} library {} measured {} rows {} found {} saved {}

    # Setup plus clock-to-Q of a flip-flop against the skew: no capture
    # below 0.1, clock-to-Q growing as the skew nears it
    proc flop_sum {least skew} {
        if {$skew <= 0.1} {return ""}
        return [expr {$skew + 0.01 / ($skew - 0.1) + $least}]
    }

    # Two sums whose least lies left or right of the middle
    proc left_sum {skew} {expr {abs($skew - 0.3) + 2.0}}
    proc right_sum {skew} {expr {abs($skew - 0.7) + 1.0}}
    proc never {skew} {return ""}
    proc garbled {skew} {return "1.2e-10s"}
    proc falling {skew} {expr {1.0 - $skew}}

    # Count of evaluations that a search of [0, 1] to 1e-3 takes
    proc steps_needed {} {
        lindex [kit::least kit_compare_test::left_sum 0.0 1.0 1e-3 100] 2
    }

    # Kit flop figures at 50 ps and 4 fF read off tests/cases/second_kit.lib
    # (ps and fF), in s: clock-to-Q 186.0 and 197.0 ps, setup 60.5 and
    # 108.5 ps
    proc kit_figures {} {
        dict create sky130_fd_sc_hs__dfxtp_1 [dict create kind flop clock CLK \
            clk_q_rise 186.0e-12 clk_q_fall 197.0e-12 setup_rise 60.5e-12 setup_fall 108.5e-12]
    }

    proc verdicts {library measured} {
        lmap row [kit::liberty_rows $library $measured] {lindex $row end}
    }

    proc scaled {measured figure factor} {
        set value [dict get $measured sky130_fd_sc_hs__dfxtp_1 $figure]
        dict set measured sky130_fd_sc_hs__dfxtp_1 $figure [expr {$value * $factor}]
        return $measured
    }

    variable library [liberty::read [file join $root tests cases second_kit.lib]]

    #--------------------------------------------------------------------------
    # Least D-to-Q search
    #--------------------------------------------------------------------------

    test kit_compare-1.1 {the least sum of a flip-flop lies where the clock-to-Q slope is -1} -body {
        lassign [kit::least {kit_compare_test::flop_sum 0.2} 0.0 0.6 1e-4 40] skew value
        list [format %.3f $skew] [format %.3f $value]
    } -result {0.200 0.500}

    test kit_compare-1.2 {unequal sums, least left of the middle} -body {
        lassign [kit::least kit_compare_test::left_sum 0.0 1.0 1e-3 40] skew value
        list [format %.2f $skew] [format %.2f $value]
    } -result {0.30 2.00}

    test kit_compare-1.3 {unequal sums, least right of the middle} -body {
        lassign [kit::least kit_compare_test::right_sum 0.0 1.0 1e-3 40] skew value
        list [format %.2f $skew] [format %.2f $value]
    } -result {0.70 1.00}

    test kit_compare-1.4 {a run in which Q never switches fails} -body {
        kit::least kit_compare_test::never 0.0 1.0 1e-3 40
    } -returnCodes error -match glob -result {*Q never switched*}

    test kit_compare-1.5 {the search closes at its step limit} -body {
        set found [kit::least kit_compare_test::left_sum 0.0 1.0 1e-3 [steps_needed]]
        format %.2f [lindex $found 0]
    } -result {0.30}

    test kit_compare-1.6 {one step short of the limit fails} -body {
        kit::least kit_compare_test::left_sum 0.0 1.0 1e-3 [expr {[steps_needed] - 1}]
    } -returnCodes error -match glob -result {*more than * steps*}

    test kit_compare-1.7 {a value that is not a number fails} -body {
        kit::least kit_compare_test::garbled 0.0 1.0 1e-3 40
    } -returnCodes error -match glob -result {*not a number*}

    test kit_compare-1.8 {a least at the upper end of the window fails} -body {
        kit::least kit_compare_test::falling 0.0 1.0 1e-3 40
    } -returnCodes error -match glob -result {*upper end*}

    #--------------------------------------------------------------------------
    # Energy windows and activity
    #--------------------------------------------------------------------------

    test kit_compare-2.1 {each clock window lies inside the energy window, one a cycle} -body {
        lassign [kit::energy_windows 20] start end windows
        set inside [lmap window $windows {
            expr {[lindex $window 0] >= $start && [lindex $window 1] <= $end}
        }]
        list [llength $windows] [lsort -unique $inside] [format %.2f [expr {($end - $start) / $kit::period}]]
    } -result {20 1 20.00}

    test kit_compare-2.2 {each window holds one rising edge and no falling edge} -body {
        lassign [kit::energy_windows 20] start end windows
        set half [expr {$kit::period / 2.0}]
        lsort -unique [lmap window $windows {
            lassign $window from to
            set rises [expr {int(floor($to / $kit::period)) - int(floor($from / $kit::period))}]
            set falls [expr {int(floor(($to - $half) / $kit::period)) - int(floor(($from - $half) / $kit::period))}]
            list $rises $falls
        }]
    } -result {{1 0}}

    test kit_compare-2.3 {toggles at 0, 10 and 100 % activity, the pattern taken as repeating} -body {
        lmap activity {0 10 100} {
            set levels [kit::activity_levels $activity 0]
            set previous [lindex $levels end]
            set toggles 0
            foreach level $levels {
                if {$level != $previous} {incr toggles}
                set previous $level
            }
            set toggles
        }
    } -result {0 2 20}

    test kit_compare-2.4 {an unknown activity fails} -body {
        kit::activity_levels 50 0
    } -returnCodes error -match glob -result {*no activity 50*}

    #--------------------------------------------------------------------------
    # Agreement with the kit's Liberty
    #--------------------------------------------------------------------------

    test kit_compare-3.1 {figures that match the Liberty pass} -body {
        verdicts $library [kit_figures]
    } -result {pass pass pass pass}

    test kit_compare-3.2 {exchanged rising and falling data edges fail} -body {
        set measured [kit_figures]
        set figures [dict get $measured sky130_fd_sc_hs__dfxtp_1]
        foreach {one other} {clk_q_rise clk_q_fall setup_rise setup_fall} {
            set value [dict get $figures $one]
            dict set figures $one [dict get $figures $other]
            dict set figures $other $value
        }
        dict set measured sky130_fd_sc_hs__dfxtp_1 $figures
        expr {"fail" in [verdicts $library $measured]}
    } -result 1

    test kit_compare-3.3 {a doubled clock-to-Q fails} -body {
        verdicts $library [scaled [kit_figures] clk_q_fall 2.0]
    } -result {pass fail pass pass}

    test kit_compare-3.4 {a halved setup fails} -body {
        verdicts $library [scaled [kit_figures] setup_rise 0.5]
    } -result {pass pass fail pass}

    test kit_compare-3.5 {just inside the 15 % agreement passes, just past it fails} -body {
        list [verdicts $library [scaled [kit_figures] setup_fall 1.149]] \
             [verdicts $library [scaled [kit_figures] setup_fall 1.151]] \
             [verdicts $library [scaled [kit_figures] clk_q_rise 0.851]] \
             [verdicts $library [scaled [kit_figures] clk_q_rise 0.849]]
    } -result {{pass pass pass pass} {pass pass pass fail} {pass pass pass pass} {fail pass pass pass}}

    test kit_compare-3.6 {a cell without the timing group fails} -body {
        set measured [dict create sky130_fd_sc_hs__dfxtp_1 [dict merge \
            [dict get [kit_figures] sky130_fd_sc_hs__dfxtp_1] {kind low clock CLK}]]
        kit::liberty_rows $library $measured
    } -returnCodes error -match glob -result {*timing groups*}

    test kit_compare-3.7 {a measured figure that is not a number fails} -body {
        set measured [kit_figures]
        dict set measured sky130_fd_sc_hs__dfxtp_1 setup_fall {}
        kit::liberty_rows $library $measured
    } -returnCodes error -match glob -result {*not a number*}

    #--------------------------------------------------------------------------
    # Ratios
    #--------------------------------------------------------------------------

    test kit_compare-9.1 {the ratio takes the worse data edge of each cell, in either order} -body {
        lmap {ours theirs} {
            {d_to_q_rise 3.0 d_to_q_fall 2.0 energy_10 1.0} {d_to_q_rise 5.0 d_to_q_fall 4.0 energy_10 4.0}
            {d_to_q_rise 2.0 d_to_q_fall 3.0 energy_10 1.0} {d_to_q_rise 4.0 d_to_q_fall 5.0 energy_10 4.0}
            {d_to_q_rise 3.0 d_to_q_fall 2.0 energy_10 1.0} {d_to_q_rise 4.0 d_to_q_fall 5.0 energy_10 4.0}
            {d_to_q_rise 2.0 d_to_q_fall 3.0 energy_10 1.0} {d_to_q_rise 5.0 d_to_q_fall 4.0 energy_10 4.0}
        } {kit::ratios $ours $theirs}
    } -result {{0.6 0.25} {0.6 0.25} {0.6 0.25} {0.6 0.25}}

    test kit_compare-9.2 {a missing or empty figure fails the ratios} -body {
        list [catch {kit::ratios {d_to_q_rise 1.0 energy_10 1.0} {d_to_q_rise 1.0 d_to_q_fall 1.0 energy_10 1.0}}] \
             [catch {kit::ratios {d_to_q_rise 1.0 d_to_q_fall 1.0 energy_10 1.0} {d_to_q_rise 0 d_to_q_fall 0 energy_10 1.0}}]
    } -result {1 1}

    #--------------------------------------------------------------------------
    # Results files
    #--------------------------------------------------------------------------

    test kit_compare-4.1 {a results file is read} -setup {
        set folder [temporary_folder]
        set path [file join $folder results.txt]
        set channel [open $path w]
        puts $channel "figure dff tspc_hs__dff_1 tt 4f.clk_q_rise 9.6e-11"
        puts $channel "figure nand2 tspc_hs__nand2_nlatch_1 tt leakage 1.4e-09"
        puts $channel "ratio dff_dq_ratio tt 4f 0.8"
        puts $channel "check sky130_fd_sc_hs__dfxtp_1 setup_rise 64.5 76.0 -15.1 fail"
        puts $channel "seconds tt 200"
        close $channel
    } -body {
        set found [kit::read_results $path]
        list [dict get $found figures] [dict get $found ratios] [llength [dict get $found checks]]
    } -cleanup {
        file delete -force $folder
    } -result {{{dff tspc_hs__dff_1 tt 4f.clk_q_rise} 9.6e-11 {nand2 tspc_hs__nand2_nlatch_1 tt leakage} 1.4e-09} {{dff_dq_ratio tt 4f} 0.8} 1}

    test kit_compare-4.2 {a garbled line fails} -setup {
        set folder [temporary_folder]
        set path [file join $folder results.txt]
        set channel [open $path w]
        puts $channel "ratio dff_dq_ratio tt 4f 0.8"
        puts $channel "figure dff tspc_hs__dff_1 tt 4f.clk_q_rise nan"
        close $channel
    } -body {
        kit::read_results $path
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*line 2 holds a value that is not a number*}

    test kit_compare-4.3 {a results file without ratios fails} -setup {
        set folder [temporary_folder]
        set path [file join $folder results.txt]
        set channel [open $path w]
        puts $channel "seconds tt 200"
        close $channel
    } -body {
        kit::read_results $path
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*holds no ratio*}

    test kit_compare-4.6 {stage delays from the node times, and a missing node time fails} -body {
        set figures [dict create]
        foreach edge {rise fall} {
            foreach {node time} {din 30 x1 100 y1 140 x2 200 y2 245 q 290} {
                dict set figures [list dff tspc_hs__dff_1 tt 4f.stage_${edge}_$node] [expr {$time * 1e-12}]
            }
            dict set figures [list dff tspc_hs__dff_1 tt 4f.d_to_q_skew_$edge] 155e-12
        }
        set rows [lrange [kit::stage_table $figures] 14 end]
        set found [lmap line [lrange $rows 1 8] {string trim [string range $line 7 end]}]
        dict unset figures {dff tspc_hs__dff_1 tt 4f.stage_fall_x2}
        list $found [catch {kit::stage_table $figures} problem] [string match *x2* $problem]
    } -result {{30.0 70.0 40.0 155.0 45.0 45.0 45.0 290.0} 1 1}

    test kit_compare-4.4 {a missing results file fails} -body {
        kit::read_results /nonexistent/results.txt
    } -returnCodes error -match glob -result {*no results file*}

    test kit_compare-4.5 {a report needs all three corners} -setup {
        set folder [temporary_folder]
        set path [file join $folder results.txt]
        set channel [open $path w]
        puts $channel "ratio dff_dq_ratio tt 4f 0.8"
        puts $channel "check sky130_fd_sc_hs__dfxtp_1 setup_rise 64.5 76.0 -15.1 fail"
        puts $channel "seconds tt 200"
        close $channel
    } -body {
        kit::report [file join $folder out.rst] [list $path]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*not tt, ss and ff*}

    #--------------------------------------------------------------------------
    # Later runs against the committed report
    #--------------------------------------------------------------------------

    proc write_file {path lines} {
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        return $path
    }

    proc report_lines {} {
        list "# Written by benches/kit_compare.tcl -report from 3 results files; do not edit" \
            "figure dff tspc_hs__dff_1 tt 4f.clk_q_rise 1e-10" \
            "figure dff tspc_hs__dff_1 ss 4f.clk_q_rise 2e-10" \
            "ratio dff_dq_ratio tt 4f 0.8" \
            "ratio dff_dq_ratio ss 4f 0.9" \
            "seconds tt 200" "seconds ss 300"
    }

    proc compare_with {lines} {
        set folder [temporary_folder]
        try {
            set report [write_file [file join $folder report.txt] [report_lines]]
            set later [write_file [file join $folder results.txt] $lines]
            kit::compare $report [list $later]
        } finally {
            file delete -force $folder
        }
    }

    test kit_compare-6.1 {a later run of one corner that agrees passes} -body {
        compare_with {"figure dff tspc_hs__dff_1 tt 4f.clk_q_rise 1.009e-10" "ratio dff_dq_ratio tt 4f 0.8" "seconds tt 190"}
    } -output {*agree*} -match glob

    test kit_compare-6.2 {a figure just past 1 % fails, larger or smaller} -body {
        list [catch {compare_with {"figure dff tspc_hs__dff_1 tt 4f.clk_q_rise 1.011e-10" "ratio dff_dq_ratio tt 4f 0.8" "seconds tt 190"}}] \
             [catch {compare_with {"figure dff tspc_hs__dff_1 tt 4f.clk_q_rise 0.989e-10" "ratio dff_dq_ratio tt 4f 0.8" "seconds tt 190"}}] \
             [catch {compare_with {"figure dff tspc_hs__dff_1 tt 4f.clk_q_rise 1e-10" "ratio dff_dq_ratio tt 4f 0.809" "seconds tt 190"}}]
    } -result {1 1 1}

    test kit_compare-6.3 {a figure missing from the later run fails} -body {
        compare_with {"ratio dff_dq_ratio tt 4f 0.8" "seconds tt 190"}
    } -returnCodes error -match glob -result {*in no results file*}

    test kit_compare-6.4 {a figure missing from the report fails} -body {
        compare_with {"figure dff tspc_hs__dff_1 tt 4f.clk_q_rise 1e-10" "figure dff tspc_hs__dff_1 tt 4f.hold_rise 1e-11"
            "ratio dff_dq_ratio tt 4f 0.8" "seconds tt 190"}
    } -returnCodes error -match glob -result {*is not in*}

    test kit_compare-6.6 {a point line that moves is left out, a figure line that moves is not} -body {
        set folder [temporary_folder]
        try {
            set report [write_file [file join $folder report.txt] [concat [report_lines] \
                [list "point dff tspc_hs__dff_1 tt 4f.d_to_q_skew_fall 1.18e-10"]]]
            set moved [write_file [file join $folder moved.txt] [list \
                "figure dff tspc_hs__dff_1 tt 4f.clk_q_rise 1e-10" "point dff tspc_hs__dff_1 tt 4f.d_to_q_skew_fall 1.16e-10" \
                "ratio dff_dq_ratio tt 4f 0.8" "seconds tt 190"]]
            set figure [write_file [file join $folder figure.txt] [list \
                "figure dff tspc_hs__dff_1 tt 4f.clk_q_rise 1.1e-10" "point dff tspc_hs__dff_1 tt 4f.d_to_q_skew_fall 1.18e-10" \
                "ratio dff_dq_ratio tt 4f 0.8" "seconds tt 190"]]
            list [catch {kit::compare $report [list $moved]}] [catch {kit::compare $report [list $figure]}] \
                [dict size [dict get [kit::read_results $moved] points]] [kit::line_kind d_to_q_skew_rise] \
                [kit::line_kind stage_fall_x2] [kit::line_kind d_to_q_rise]
        } finally {
            file delete -force $folder
        }
    } -output {*agree*} -match glob -result {0 1 1 point point figure}

    test kit_compare-6.7 {a comparison narrowed to dff_1 leaves the report's other pairs out} -body {
        set folder [temporary_folder]
        try {
            set report [write_file [file join $folder report.txt] [concat [report_lines] [list \
                "figure dff2 tspc_hs__dff_2 tt 4f.clk_q_rise 1.2e-10" "ratio dff2_dq_ratio tt 4f 0.85"]]]
            set later [write_file [file join $folder later.txt] [list \
                "figure dff tspc_hs__dff_1 tt 4f.clk_q_rise 1e-10" "ratio dff_dq_ratio tt 4f 0.8" "seconds tt 190"]]
            list [catch {kit::compare $report [list $later]}] [catch {kit::compare $report [list -cells tspc_hs__dff_1 $later]}]
        } finally {
            file delete -force $folder
        }
    } -output {*agree*} -match glob -result {1 0}

    test kit_compare-6.8 {a narrowed comparison of a cell of no pair fails} -body {
        kit::compare reports/kit_compare.txt [list -cells nokit_cell reports/kit_compare.txt]
    } -returnCodes error -match glob -result {*no pair of nokit_cell*}

    test kit_compare-6.9 {loads scale with drive and ratios are named by pair} -body {
        list [lmap load [kit::pair_loads dff4] {format %.0f [expr {$load * 1e15}]}] \
             [lmap load [kit::pair_loads dffr] {format %.0f [expr {$load * 1e15}]}] [kit::load_tags] \
             [kit::ratio_name dff dq_ratio] [kit::ratio_name dff2 dq_ratio] [kit::ratio_name dffr energy_ratio]
    } -result {{16 80} {4 20} {4f 20f} dff_dq_ratio dff2_dq_ratio dffr_energy_ratio}

    test kit_compare-6.5 {no later run fails} -body {
        kit::compare reports/kit_compare.txt {}
    } -returnCodes error -match glob -result {*no results files*}

    #--------------------------------------------------------------------------
    # Circuits
    #--------------------------------------------------------------------------

    test kit_compare-5.1 {Q sense of each side} -body {
        lmap side {tspc_hs__dff_1 tspc_hs__nand2_nlatch_1 sky130_fd_sc_hs__nand2_1 sky130_fd_sc_hs__dlxtn_1} {
            kit::sense $side
        }
    } -result {1 1 0 1}

    test kit_compare-5.6 {a cell whose Q is the inverse of its stored state has the opposite sense} -setup {
        set saved [dict get $arcs::cells tspc_hs__nand2_nlatch_1]
        dict set arcs::cells tspc_hs__nand2_nlatch_1 functions {Q IQ_N}
    } -body {
        kit::sense tspc_hs__nand2_nlatch_1
    } -cleanup {
        dict set arcs::cells tspc_hs__nand2_nlatch_1 $saved
    } -result 0

    test kit_compare-5.2 {the kit pair of the NAND latch joins Y to D} -body {
        set text ".subckt sky130_fd_sc_hs__nand2_1 A B Y VGND VNB VPB VPWR\n.ends\n"
        append text ".subckt sky130_fd_sc_hs__dlxtp_1 D Q GATE VGND VNB VPB VPWR\n.ends\n"
        kit::side_lines $text sky130_fd_sc_hs__nand2_1 {sky130_fd_sc_hs__nand2_1 sky130_fd_sc_hs__dlxtp_1}
    } -result {{xnand d b y 0 0 vpwr vpwr sky130_fd_sc_hs__nand2_1} {xdut y q clk 0 0 vpwr vpwr sky130_fd_sc_hs__dlxtp_1}}

    test kit_compare-5.3 {a port that the bench does not connect fails} -body {
        kit::side_lines ".subckt tspc_hs__dff_1 D CLK SET VGND VNB VPB VPWR Q\n.ends\n" tspc_hs__dff_1 {tspc_hs__dff_1}
    } -returnCodes error -match glob -result {*port SET*}

    test kit_compare-5.4 {the timing types of each kind, and an unknown kind} -body {
        list [kit::timing_types flop] [kit::timing_types high] [kit::timing_types low] \
            [catch {kit::timing_types nokind}]
    } -result {{rising_edge setup_rising} {rising_edge setup_falling} {falling_edge setup_rising} 1}

    test kit_compare-5.5 {every timing clock starts low, and a high latch evaluates before it closes} -body {
        lmap kind {flop high low} {
            lassign [kit::clock_edges $kind] start edges
            list $start [lmap edge $edges {
                list [format %.1f [expr {[lindex $edge 0] * 1e9}]] [lindex $edge 1]
            }]
        }
    } -result {{0 {{1.0 1} {2.0 0} {3.0 1}}} {0 {{0.3 1} {1.0 0} {2.0 1} {3.0 0}}} {0 {{1.0 1} {2.0 0} {3.0 1}}}}

    #--------------------------------------------------------------------------
    # Committed report
    #--------------------------------------------------------------------------

    # Every kit cell's clock-to-Q and setup of the committed run against the
    # kit's Liberty, the latches' setups included
    proc committed_checks {kind} {
        variable root
        set checks [dict get [kit::read_results [file join $root reports kit_compare.txt]] checks]
        set result {}
        foreach check $checks {
            lassign $check cell figure ours expected error verdict
            set latch [expr {[string match sky130_fd_sc_hs__dlx* $cell] && [string match setup_* $figure]}]
            set outlier [expr {$cell eq "sky130_fd_sc_hs__dfxtp_2" && [string match setup_* $figure]}]
            set found [expr {$latch ? "latch_setup" : ($outlier ? "outlier" : "gated")}]
            if {$found eq $kind} {
                lappend result "$cell $figure $verdict"
            }
        }
        return $result
    }

    test kit_compare-7.1 {the committed run's gated rows agree with the kit's Liberty} -body {
        set rows [committed_checks gated]
        list [llength $rows] [lsearch -all -inline $rows {* fail}]
    } -result {18 {}}

    test kit_compare-7.2 {the committed run's kit latch setups agree with the kit's Liberty} -body {
        set rows [committed_checks latch_setup]
        list [llength $rows] [lsearch -all -inline $rows {* fail}]
    } -result {4 {}}

    test kit_compare-7.3 {the committed run's dfxtp_2 setups agree with the kit's Liberty} -body {
        set rows [committed_checks outlier]
        list [llength $rows] [lsearch -all -inline $rows {* fail}]
    } -result {2 {}}

    test kit_compare-7.4 {dfxtp_2's setup rows do not stop the run, its clock-to-Q and other flops' setups do} -body {
        list [kit::gates sky130_fd_sc_hs__dfxtp_2 flop setup_rise] [kit::gates sky130_fd_sc_hs__dfxtp_2 flop setup_fall] \
             [kit::gates sky130_fd_sc_hs__dfxtp_2 flop clk_q_rise] [kit::gates sky130_fd_sc_hs__dfxtp_4 flop setup_rise] \
             [kit::gates sky130_fd_sc_hs__dlxtp_1 high setup_rise] [kit::gates sky130_fd_sc_hs__dlxtp_1 high clk_q_fall]
    } -result {0 0 1 1 0 1}

    #--------------------------------------------------------------------------
    # Second simulation: the committed run against the committed tt Liberty
    # of the characteriser and against DC operating points
    #--------------------------------------------------------------------------

    variable ours {tspc_hs__dff_1 tspc_hs__nlatch_1 tspc_hs__platch_1 tspc_hs__nand2_nlatch_1}

    proc committed_figure {side name} {
        variable root
        variable committed_figures
        if {![info exists committed_figures]} {
            set committed_figures [dict get [kit::read_results [file join $root reports kit_compare.txt]] figures]
        }
        dict for {key value} $committed_figures {
            lassign $key pair found corner figure
            if {$found eq $side && $corner eq "tt" && $figure eq $name} {return $value}
        }
        error "reports/kit_compare.txt has no $name of $side at tt"
    }

    proc our_liberty {} {
        variable root
        variable our_library
        if {![info exists our_library]} {
            set our_library [liberty::read [file join $root lib tspc_hs__tt_025C_1v80.lib]]
        }
        return $our_library
    }

    proc clock_pin {cell} {
        foreach pin [liberty::groups [liberty::cell [our_liberty] $cell] pin] {
            if {[join [dict get $pin name]] eq "CLK"} {return $pin}
        }
        error "$cell has no CLK pin"
    }

    # Relative differences, rounded to a percent, of the bench against the
    # Liberty for each of our cells
    proc against_liberty {figure} {
        variable ours
        set library [our_liberty]
        set vdd 1.8
        set result {}
        foreach cell $ours {
            set pin [clock_pin $cell]
            set capacitance [expr {[liberty::attribute $pin capacitance] * 1e-12}]
            switch -- $figure {
                c_clock {
                    set bench [committed_figure $cell 4f.c_clock]
                    set expected $capacitance
                }
                energy {
                    # Clock pin internal energy of both edges at 50 ps, and
                    # the pin's own charge
                    set internal 0.0
                    foreach kind {rise_power fall_power} {
                        set table [lindex [liberty::groups [lindex [liberty::groups $pin internal_power] 0] $kind] 0]
                        set internal [expr {$internal + [liberty::lookup [liberty::table $table $library] 0.05] * 1e-12}]
                    }
                    set bench [committed_figure $cell 4f.energy_0]
                    set expected [expr {$internal + $capacitance * $vdd * $vdd}]
                }
            }
            lappend result [expr {round(100.0 * ($bench - $expected) / $expected)}]
        }
        return $result
    }

    test kit_compare-8.1 {CLK capacitance of our cells agrees with the characteriser's within 5 %} -body {
        lmap difference [against_liberty c_clock] {expr {abs($difference) <= 5}}
    } -result {1 1 1 1}

    test kit_compare-8.2 {energy per cycle at 0 % activity agrees with the CLK pin's internal power and charge within 10 %} -body {
        lmap difference [against_liberty energy] {expr {abs($difference) <= 10}}
    } -result {1 1 1 1}

    test kit_compare-8.3 {clock-to-Q of our cells agrees with the characteriser's at 50 ps and 4 fF within 10 %} -body {
        variable ours
        set result {}
        set kinds {tspc_hs__dff_1 rising_edge tspc_hs__nlatch_1 rising_edge tspc_hs__platch_1 falling_edge
                   tspc_hs__nand2_nlatch_1 rising_edge}
        set point {input_net_transition 0.05 total_output_net_capacitance 0.004}
        foreach cell $ours {
            foreach edge {rise fall} {
                set table [second::table [our_liberty] $cell Q CLK [dict get $kinds $cell] cell_$edge]
                set expected [expr {[second::kit_value $table $point] * 1e-9}]
                set bench [committed_figure $cell 4f.clk_q_$edge]
                lappend result [expr {abs($bench - $expected) <= 0.10 * $expected}]
            }
        }
        set result
    } -result {1 1 1 1 1 1 1 1}

    # Least D-to-Q of each data edge within the characteriser's setup plus
    # clock-to-Q: no more than setup plus 1.1 times the clock-to-Q (its
    # 10 % push-out), no less than 0.75 of their sum
    test kit_compare-8.4 {least D-to-Q of the flip-flop lies within bounds from the characteriser's setup and clock-to-Q} -body {
        set point {input_net_transition 0.05 total_output_net_capacitance 0.004
                   related_pin_transition 0.05 constrained_pin_transition 0.05}
        lmap edge {rise fall} {
            set clock_to_q [second::kit_value [second::table [our_liberty] tspc_hs__dff_1 Q CLK rising_edge cell_$edge] $point]
            set setup [second::kit_value [second::table [our_liberty] tspc_hs__dff_1 D CLK setup_rising ${edge}_constraint] $point]
            set least [expr {[committed_figure tspc_hs__dff_1 4f.d_to_q_$edge] * 1e9}]
            expr {$least <= $setup + 1.1 * $clock_to_q && $least >= 0.75 * ($setup + $clock_to_q)}
        }
    } -result {1 1}

    # Leakage of the kit's static latch while transparent against DC
    # operating points of the same netlist
    test kit_compare-8.5 {leakage of dlxtn_1 with GATE_N low agrees with a DC operating point within 10 %} -body {
        variable root
        set folder [temporary_folder]
        try {
            set settings [bench::settings [list -corner tt -temp 25 -dir $folder] {}]
            set lines [list "vvpwr vpwr 0 1.8" "vgate gate 0 0" "vd d 0 0" \
                ".include \"[file join $root build kit sky130_fd_sc_hs__dlxtn_1.spice]\"" \
                "xdut d q gate 0 0 vpwr vpwr sky130_fd_sc_hs__dlxtn_1"]
            set session [ngspice::start $folder [bench::deck $settings leakage $lines]]
            set result {}
            foreach data {0 1} {
                set lines [ngspice::command $session "alter vd = [expr {1.8 * $data}]\nop\nprint -i(vvpwr)*1.8\ndestroy all"]
                if {![regexp {^-i\(vvpwr\)\*1.8 = (\S+)$} [lsearch -inline -regexp $lines {^-i\(vvpwr\)}] -> power]} {
                    error "no supply current in the operating point"
                }
                set bench [committed_figure sky130_fd_sc_hs__dlxtn_1 leakage_clk0_d$data]
                lappend result [expr {abs($bench - $power) <= 0.10 * $power}]
            }
            set result
        } finally {
            catch {ngspice::stop $session}
            file delete -force $folder
        }
    } -result {1 1}

    cleanupTests
}
namespace delete kit_compare_test
