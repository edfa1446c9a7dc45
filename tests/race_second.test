#------------------------------------------------------------------------------
# race_second.test
# Clock race of the bench against the second simulation
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval race_second_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root benches race_second.tcl]]
    source [file join [file dirname [file normalize [info script]]] common.tcl]

    # Names that the test bodies set, kept in this namespace so that they
    # leave the runner's globals alone
    variable folder {} channel {} body {} ports {}

    # tspc_hs__dff_1 at ff, 1.95 V and 125 C, the configuration and point
    # with the least raced margin: the bench searches each data polarity on
    # its own, and the second simulation models each
    variable point {-corner ff -temp 125}
    variable found {}

    proc figures {} {
        variable found
        variable point
        variable root
        if {[dict size $found]} {
            return $found
        }
        set folder [temporary_folder]
        set race::held [retention::held_phase $race::retention_report]
        set second::held $race::held
        try {
            set settings [bench::settings [list {*}$point -dir [file join $folder bench]] $race::cells]
            set netlist [dict get $settings netlist]
            set vdd [dict get $settings vdd]
            set lines [race::circuit $netlist dff]
            lappend lines "vvpwr vpwr 0 $vdd"
            set session [ngspice::start [dict get $settings dir] [bench::deck $settings race_second_test $lines]]
            try {
                set bench [race::search_all $session $vdd {dff {dff_1 dff_0}} {dff_1 dff_1 dff_0 dff_0}]
            } finally {
                ngspice::stop $session
            }
            set models [second::models [list {*}$point -dir [file join $folder second]] {1 0}]
            dict set found bench $bench
            foreach polarity {1 0} {
                dict set found second dff_$polarity [second::predict [dict get $models $polarity]]
                lassign [dict get $found bench dff_$polarity] bench_slew bench_state
                lassign [dict get $found second dff_$polarity] second_slew second_state
                puts [format "race_second: dff_%s at ff and 125 C, bench %.3f ns %s, second simulation %.3f ns %s" \
                    $polarity $bench_slew $bench_state $second_slew $second_state]
            }
        } finally {
            file delete -force $folder
        }
        return $found
    }

    proc pair {bench second} {
        set figures [figures]
        return [second::agrees [dict get $figures bench $bench] [dict get $figures second $second]]
    }

    # One point, both polarities
    test race_second-1.1 {stored 1, the polarity that sets the margin, agrees within 30 %} -body {
        pair dff_1 dff_1
    } -result 1

    test race_second-1.2 {stored 0 agrees within 30 %} -body {
        pair dff_0 dff_0
    } -result 1

    test race_second-1.3 {the stored-1 model against the bench's stored 0 fails} -body {
        pair dff_0 dff_1
    } -result 0

    test race_second-1.4 {the stored-0 model against the bench's stored 1 fails} -body {
        pair dff_1 dff_0
    } -result 0

    # Comparison
    test race_agrees-1.1 {a doubled figure fails} -body {
        second::agrees {0.368 raced} {0.736 raced}
    } -result 0

    test race_agrees-1.2 {a halved figure fails} -body {
        second::agrees {0.368 raced} {0.184 raced}
    } -result 0

    test race_agrees-1.3 {a slew taken as the full ramp, 1 / 0.6 times, fails} -body {
        second::agrees {0.368 raced} {0.613 raced}
    } -result 0

    test race_agrees-1.4 {just inside 30 %, the second figure larger} -body {
        second::agrees {0.368 raced} {0.478 raced}
    } -result 1

    test race_agrees-1.5 {just past 30 %, the second figure larger} -body {
        second::agrees {0.368 raced} {0.479 raced}
    } -result 0

    test race_agrees-1.6 {just inside 30 %, the bench figure larger} -body {
        second::agrees {0.478 raced} {0.368 raced}
    } -result 1

    test race_agrees-1.7 {just past 30 %, the bench figure larger} -body {
        second::agrees {0.479 raced} {0.368 raced}
    } -result 0

    test race_agrees-1.8 {a search bound is no race figure} -body {
        second::agrees {3.0 bound} {3.0 bound}
    } -returnCodes error -match glob -result {*only raced figures*}

    test race_agrees-1.9 {a garbled figure fails} -body {
        second::agrees {0.368x raced} {0.37 raced}
    } -returnCodes error -match glob -result {*not a slew*}

    # Model parts
    test race_model-1.1 {a netlist without the flip-flop fails} -setup {
        set folder [temporary_folder]
        set channel [open [file join $folder other.spice] w]
        puts $channel ".subckt other a b\n.ends other"
        close $channel
    } -body {
        second::netlist [file join $folder other.spice]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*no subcircuit tspc_hs__dff_1*}

    test race_model-1.2 {a flip-flop without a chained node fails} -setup {
        set folder [temporary_folder]
        set channel [open [file join $folder dff.spice] w]
        puts $channel ".subckt tspc_hs__dff_1 D CLK VGND VNB VPB VPWR Q\nX0 x1 y1 x2 VNB nfet\n.ends tspc_hs__dff_1"
        close $channel
    } -body {
        second::netlist [file join $folder dff.spice]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*has no node y2*}

    test race_model-1.3 {a missing netlist fails} -body {
        second::netlist /nonexistent/tspc_hs__dff_1.spice
    } -returnCodes error -match glob -result {*no netlist*}

    test race_model-1.4 {the chained nodes become ports} -setup {
        set folder [temporary_folder]
        set channel [open [file join $folder dff.spice] w]
        puts $channel ".subckt tspc_hs__dff_1 D CLK VGND VNB VPB VPWR Q\nX0 x1 y1 x2 y2 nfet\n.ends tspc_hs__dff_1"
        close $channel
    } -body {
        lassign [second::netlist [file join $folder dff.spice]] body ports
        list [lindex [split $body \n] 0] $ports
    } -cleanup {
        file delete -force $folder
    } -result {{.subckt race_dff D CLK VGND VNB VPB VPWR Q x1 y1 x2 y2} {D CLK VGND VNB VPB VPWR Q}}

    test race_model-1.5 {a small system is solved} -body {
        lmap value [second::solve {{2.0 1.0} {1.0 3.0}} {3.0 5.0}] {format %.4g $value}
    } -result {0.8 1.4}
}

cleanupTests
