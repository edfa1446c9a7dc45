#------------------------------------------------------------------------------
# figures.test
# Datasheet figures read from Liberty
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval figures_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    uplevel #0 [list source [file join $root scripts figures.tcl]]
    source [file join $root tests common.tcl]

    proc figure {cell column} {
        variable cases
        return [format %.4g [dict get [figures::library [file join $cases figures.lib]] $cell $column]]
    }

    # Write a copy of the case with one substitution
    proc variant {from to} {
        variable cases
        set channel [open [file join $cases figures.lib]]
        set text [read $channel]
        close $channel
        set path [file join [temporary_folder] variant.lib]
        set channel [open $path w]
        puts $channel [string map [list $from $to] $text]
        close $channel
        return $path
    }

    # Clock-to-Q at 0.04 ns and 7 fF, bilinear by hand:
    # f = 1/3, g = 2/3, (2/9)0.1 + (1/9)0.3 + (4/9)0.2 + (2/9)0.4 = 0.2333 ns
    test figures-1.1 {clock-to-Q at the datasheet point} -body {
        figure first_larger clk_q_rise
    } -result 233.3

    test figures-1.2 {largest setup when the first group holds it} -body {
        figure first_larger setup
    } -result 250

    test figures-1.3 {largest setup when the second group holds it} -body {
        figure second_larger setup
    } -result 250

    test figures-1.4 {largest hold with the larger edge first and last} -body {
        list [figure first_larger hold] [figure second_larger hold]
    } -result {-120 -120}

    test figures-1.5 {capacitances in fF} -body {
        list [figure first_larger c_data] [figure first_larger c_clock]
    } -result {2.3 4.7}

    test figures-1.6 {a cell without a clock pin fails} -body {
        figures::library [variant "clock : true;" ""]
    } -returnCodes error -match glob -result {*no clock pin*}

    test figures-1.7 {a cell without a hold fails} -body {
        figures::library [variant "hold_rising" "setup_falling"]
    } -returnCodes error -match glob -result {*no hold constraint*}

    test figures-1.8 {change against a library before} -body {
        set before [variant {values ("0.1, 0.2", "0.3, 0.4")} {values ("0.2, 0.3", "0.4, 0.5")}]
        set lines [figures::report [file join $cases figures.lib] $before]
        lsearch -inline -regexp $lines {^first_larger\s+clk_q_rise}
    } -match regexp -result {first_larger\s+clk_q_rise\s+333.3\s+233.3\s+-30.0 %}

    test figures-1.9 {a cell missing from the library before fails} -body {
        figures::report [file join $cases figures.lib] [variant second_larger other_cell]
    } -returnCodes error -match glob -result {*has no cell second_larger*}

    test figures-1.10 {a missing file fails} -body {
        figures::library [file join $cases no_such.lib]
    } -returnCodes error -match glob -result {*no_such.lib*}

    test figures-2.1 {a table row per cell, its corner from the file name} -body {
        set path [file join [temporary_folder] figures__tt_025C_1v80.lib]
        file copy [file join $cases figures.lib] $path
        lindex [figures::table [list $path]] 0
    } -result {first_larger             tt      233         200         250    -120    2.30    4.70    0.8}

    test figures-2.2 {a file name without a corner fails} -body {
        figures::table [list [file join $cases figures.lib]]
    } -returnCodes error -match glob -result {*no corner in its name*}

    # First grid value of a constraint, as the recovery case deck reads it
    variable reset_case [file join $root tests cases dffr_typical.lib]

    test figures-3.1 {the first recovery and removal values in ps} -body {
        list [figures::first $reset_case tspc_hs__dffr_1 RESET_B recovery_rising rise_constraint] \
             [figures::first $reset_case tspc_hs__dffr_1 RESET_B removal_rising rise_constraint]
    } -result {100.0 -50.0}

    test figures-3.2 {a pin without that timing type fails} -body {
        figures::first $reset_case tspc_hs__dffr_1 D recovery_rising rise_constraint
    } -returnCodes error -match glob -result {*0 timing groups of type recovery_rising*}

    test figures-3.3 {a missing cell, pin or file fails} -body {
        list [catch {figures::first $reset_case nokit_cell RESET_B recovery_rising rise_constraint}] \
             [catch {figures::first $reset_case tspc_hs__dffr_1 SET_B recovery_rising rise_constraint}] \
             [catch {figures::first [file join $root tests cases none.lib] tspc_hs__dffr_1 RESET_B recovery_rising rise_constraint}]
    } -result {1 1 1}

    test figures-3.4 {a table without that kind fails} -body {
        figures::first $reset_case tspc_hs__dffr_1 RESET_B recovery_rising fall_constraint
    } -returnCodes error -match glob -result {*no single fall_constraint table*}

    cleanupTests
}
namespace delete figures_test
