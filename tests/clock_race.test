#------------------------------------------------------------------------------
# clock_race.test
# Search, judgement, results and report of the clock race
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval clock_race_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    uplevel #0 [list source [file join $root benches clock_race.tcl]]
    source [file join [file dirname [file normalize [info script]]] common.tcl]

    # Names that the test bodies set, kept in this namespace so that they
    # leave the runner's globals alone
    variable folder {} channel {} text {} lines {} paths {} points {} results {} notes {} \
        message {} sources {} windows {} output {} expected {} from {} to {} begin {} high {} \
        finish {} low {} slew {} state {} a_begin {} a_finish {} key {} value {} - {}

    # Stub circuit that races from a given slew on
    proc races_from {limit slew} {expr {$slew < $limit}}

    proc write_file {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    # Results of every configuration at one point, written as the bench
    # writes them into folder/CORNER_TEMP
    proc write_point {folder corner temp {results {}}} {
        set defaults {pair_pn {0.5 raced} pair_np {0.6 raced} dff {0.368 raced} nand2 {0.869 raced}
                      dff2 {0.41 raced} dff4 {0.42 raced} dffr {0.43 raced}}
        set point [file join $folder ${corner}_$temp]
        file mkdir $point
        race::write_results $point $corner $temp [dict merge $defaults $results] 40
        return [file join $point results.txt]
    }

    proc write_points {folder {skip {}}} {
        set paths {}
        foreach corner {tt ss ff} {
            foreach temp {-40 125} {
                if {"$corner $temp" in $skip} continue
                lappend paths [write_point $folder $corner $temp]
            }
        }
        return $paths
    }

    # Search
    test race_search-1.1 {a race just inside the bound: the margin lies just under it} -body {
        lassign [race::search {clock_race_test::races_from 2.999}] slew state
        list $state [race::rounded $slew] [expr {$slew < 2.999}]
    } -result {raced 2.998 1}

    test race_search-1.2 {a race just past the bound: the bound with its state} -body {
        race::search {clock_race_test::races_from 3.001}
    } -result {3.0 bound}

    test race_search-1.3 {a search that never races prints the note with no figure sign} -body {
        set results [dict create pair_pn [race::search {clock_race_test::races_from Inf}] \
            pair_np {0.6 raced} dff {0.4 raced} nand2 {0.9 raced}]
        set notes [lsearch -all -inline [race::summary $results] {*larger than 3 ns*}]
        list [dict get $results pair_pn] [llength $notes] [string first = [lindex $notes 0]]
    } -result {{3.0 bound} 1 -1}

    test race_search-1.4 {a race at the floor gives 0 with state floor} -body {
        race::search {clock_race_test::races_from 0.019}
    } -result {0 floor}

    test race_search-1.5 {a race just above the floor is found} -body {
        lassign [race::search {clock_race_test::races_from 0.021}] slew state
        list $state [race::rounded $slew]
    } -result {raced 0.020}

    test race_search-1.6 {searches in step share transients and end within the round count} -setup {
        rename ::race::transient ::race::transient_saved
        proc ::race::transient {session vdd deck units} {
            incr ::clock_race_test::rounds
            set verdicts {}
            dict for {unit value} $units {
                lassign $value slew names
                dict set verdicts $unit [expr {$slew < [dict get {fast 0.3 slow 1.2} $unit]}]
            }
            return $verdicts
        }
        set ::clock_race_test::rounds 0
    } -body {
        set results [race::search_all {} 1.95 {} {fast {a} slow {b}}]
        list [race::rounded [lindex [dict get $results fast] 0]] \
             [race::rounded [lindex [dict get $results slow] 0]] $::clock_race_test::rounds
    } -cleanup {
        rename ::race::transient {}
        rename ::race::transient_saved ::race::transient
    } -result {0.299 1.199 14}

    test race_search-1.7 {a failed transient fails the searches and leaves no search behind} -setup {
        rename ::race::transient ::race::transient_saved
        proc ::race::transient {session vdd deck units} {
            error "ngspice: doAnalyses: TRAN:  Timestep too small"
        }
    } -body {
        list [catch {race::search_all {} 1.95 {} {fast {a} slow {b}}} message] $message \
             [info commands ::race::walk_*]
    } -cleanup {
        rename ::race::transient {}
        rename ::race::transient_saved ::race::transient
    } -result {1 {ngspice: doAnalyses: TRAN:  Timestep too small} {}}

    # Judgement of one window
    variable wave {{0 1e-9 2e-9 3e-9 4e-9} {1.95 1.95 0.97 1.95 1.95}}

    test race_holds-1.1 {a dip below VDD/2 inside the window fails} -body {
        race::holds $clock_race_test::wave 1 1.95 0.5e-9 3.5e-9
    } -result 0

    test race_holds-1.2 {the same dip outside the window passes} -body {
        race::holds $clock_race_test::wave 1 1.95 3e-9 4e-9
    } -result 1

    test race_holds-1.3 {a dip to just above VDD/2 passes} -body {
        race::holds {{0 1e-9 2e-9} {1.95 0.976 1.95}} 1 1.95 0 2e-9
    } -result 1

    test race_holds-1.4 {a stored 0 that rises just past VDD/2 fails} -body {
        race::holds {{0 1e-9 2e-9} {0 0.976 0}} 0 1.95 0 2e-9
    } -result 0

    test race_holds-1.5 {a window past the end of the run fails} -body {
        race::holds $clock_race_test::wave 1 1.95 0 5e-9
    } -returnCodes error -match glob -result {*outside the run*}

    # Stimulus
    test race_stimulus-1.1 {pair_pn races on a falling CLK ramp of slew / 0.6} -body {
        lassign [race::stimulus pair_pn pair_pn_1 0.3 1.95] sources windows
        set points [dict get $sources vpair_pn_1_clk]
        lassign [lrange $points end-3 end] begin high finish low
        lassign [lindex $windows 0] output expected from to
        list [format %.3g [expr {($finish - $begin) * 1e9}]] $high $low \
             [format %.3g [expr {$from - $begin}]] [format %.4g [expr {($to - $begin) * 1e9}]] $expected
    } -result {0.5 1.95 0.0 0 50.25 1}

    test race_stimulus-1.2 {pair_np races on a rising CLK edge} -body {
        lassign [race::stimulus pair_np pair_np_0 0.3 1.95] sources
        set points [dict get $sources vpair_np_0_clk]
        list [lindex $points end-2] [lindex $points end]
    } -result {0.0 1.95}

    test race_stimulus-1.3 {the data changes once, away from the stored level} -body {
        lassign [race::stimulus dff dff_0 0.3 1.95] sources
        set points [dict get $sources vdff_0_d]
        list [lindex $points 1] [lindex $points end]
    } -result {0.0 1.95}

    test race_stimulus-1.4 {nand2_falls has A fall at the falling CLK's 50 % point} -body {
        lassign [race::stimulus nand2 nand2_falls 0.3 1.95] sources
        lassign [dict get $sources vnand2_falls_clk] - - begin - finish
        lassign [dict get $sources vnand2_falls_a] - - a_begin - a_finish
        format %.3g [expr {0.5 * ($begin + $finish) - 0.5 * ($a_begin + $a_finish)}]
    } -result 0

    test race_stimulus-1.5 {nand2_held is judged after the falling and the rising edge} -body {
        lassign [race::stimulus nand2 nand2_held 0.3 1.95] sources windows
        llength $windows
    } -result 2

    test race_stimulus-1.6 {nand2_short raises CLK after it has rested low for 1 ns between the ramps} -body {
        lassign [race::stimulus nand2 nand2_short 0.3 1.95] sources
        lassign [dict get $sources vnand2_short_clk] - high - - finish - begin
        list $high [format %.4g [expr {$begin - $finish}]] [dict get $sources vnand2_short_a]
    } -result {1.95 1e-09 {0 1.95}}

    test race_stimulus-1.7 {nand2_short is judged from the falling edge to a held phase after the rising one} -body {
        lassign [race::stimulus nand2 nand2_short 0.3 1.95] sources windows stop
        lassign [dict get $sources vnand2_short_clk] - - falling_begin - - - - - rising_finish
        lassign [lindex $windows 0] output expected from to
        set rising [expr {$rising_finish - [char::ramp 0.3e-9] / 2.0}]
        list [llength $windows] $output $expected [format %.4g [expr {$from - $falling_begin}]] \
            [format %.4g [expr {$to - $rising - $race::held}]] [expr {$stop > $to}]
    } -result {1 nand2_short_q 1 0 0 1}

    # Least over configurations
    test race_least-1.1 {the least figure, smaller value last} -body {
        lindex [race::summary {pair_pn {0.5 raced} pair_np {0.6 raced} dff {0.7 raced} nand2 {0.4 raced}}] 0
    } -result {max_clock_slew_ns = 0.400}

    test race_least-1.2 {the least figure, smaller value first} -body {
        lindex [race::summary {pair_pn {0.4 raced} pair_np {0.6 raced} dff {0.7 raced} nand2 {0.5 raced}}] 0
    } -result {max_clock_slew_ns = 0.400}

    test race_least-1.3 {each configuration has its own figure} -body {
        lrange [race::summary {pair_pn {0.5 raced} pair_np {0.6 raced} dff {0.7 raced} nand2 {0.4 raced}}] 1 end
    } -result {{pair_pn_slew_ns = 0.500} {pair_np_slew_ns = 0.600} {dff_slew_ns = 0.700} {nand2_slew_ns = 0.400}}

    test race_least-1.4 {figures are rounded down to 1 ps} -body {
        race::rounded 0.3679999
    } -result 0.367

    # Cell margins
    test race_cells-1.1 {the latches take pair_pn when it is the lesser} -body {
        race::margins {pair_pn {0.5 raced} pair_np {3.0 bound} dff {0.368 raced} nand2 {0.869 raced}}
    } -result {{tspc_hs__platch_1 0.500 raced} {tspc_hs__nlatch_1 0.500 raced} {tspc_hs__dff_1 0.368 raced} {tspc_hs__nand2_nlatch_1 0.869 raced}}

    test race_cells-1.2 {the latches take pair_np when it is the lesser} -body {
        lrange [race::margins {pair_pn {3.0 bound} pair_np {0 floor} dff {0.368 raced} nand2 {0.869 raced}}] 0 1
    } -result {{tspc_hs__platch_1 0.000 floor} {tspc_hs__nlatch_1 0.000 floor}}

    test race_cells-1.3 {results.txt holds one margin line a cell} -setup {
        set folder [temporary_folder]
    } -body {
        set channel [open [write_point $folder ff 125]]
        set text [read $channel]
        close $channel
        string trim $text
    } -cleanup {
        file delete -force $folder
    } -result {margin tspc_hs__platch_1 ff 125 0.500 raced
margin tspc_hs__nlatch_1 ff 125 0.500 raced
margin tspc_hs__dff_1 ff 125 0.368 raced
margin tspc_hs__nand2_nlatch_1 ff 125 0.869 raced
margin tspc_hs__dff_2 ff 125 0.410 raced
margin tspc_hs__dff_4 ff 125 0.420 raced
margin tspc_hs__dffr_1 ff 125 0.430 raced}

    test race_cells-1.4 {a run of the central cells writes their margins alone} -body {
        race::margins {pair_pn {0.5 raced} pair_np {0.6 raced} dff {0.368 raced} nand2 {0.869 raced}}
    } -result {{tspc_hs__platch_1 0.500 raced} {tspc_hs__nlatch_1 0.500 raced} {tspc_hs__dff_1 0.368 raced} {tspc_hs__nand2_nlatch_1 0.869 raced}}

    test race_cells-1.5 {the configurations follow the cells of the netlist} -body {
        list [race::chosen {tspc_hs__dff_1 tspc_hs__nlatch_1 tspc_hs__platch_1 tspc_hs__nand2_nlatch_1}] \
             [race::chosen {tspc_hs__dffr_1 tspc_hs__nlatch_1 tspc_hs__dff_2}]
    } -result {{pair_pn pair_np dff nand2} {dff2 dffr}}

    test race_cells-1.6 {a netlist of no configuration's cells fails} -body {
        race::chosen {tspc_hs__nlatch_1 other}
    } -returnCodes error -match glob -result {*no configuration has all its cells*}

    test race_compare-2.1 {a comparison narrowed to some cells leaves the others of the report out} -setup {
        set folder [temporary_folder]
    } -body {
        race::report [file join $folder report.txt] [write_points [file join $folder committed]]
        set paths {}
        foreach corner {tt ss ff} {
            foreach temp {-40 125} {
                set point [file join $folder later ${corner}_$temp]
                file mkdir $point
                race::write_results $point $corner $temp {dff {0.368 raced} nand2 {0.869 raced}} 40
                lappend paths [file join $point results.txt]
            }
        }
        race::compare [file join $folder report.txt] [list -cells {tspc_hs__dff_1 tspc_hs__nand2_nlatch_1} {*}$paths]
    } -cleanup {
        file delete -force $folder
    } -result {} -output {clock_race: 12 margins agree with *} -match glob

    test race_compare-2.2 {a narrowed comparison still fails a cell missing from the runs} -setup {
        set folder [temporary_folder]
    } -body {
        race::report [file join $folder report.txt] [write_points [file join $folder committed]]
        set point [file join $folder later ff_125]
        file mkdir $point
        race::write_results $point ff 125 {dff {0.368 raced}} 40
        race::compare [file join $folder report.txt] [list -cells {tspc_hs__dff_1 tspc_hs__nand2_nlatch_1} [file join $point results.txt]]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*tspc_hs__nand2_nlatch_1 ff 125 of * is in no results file*}

    # ngspice output
    test race_wave-1.1 {a garbled wrdata line fails} -setup {
        set folder [temporary_folder]
    } -body {
        race::read_wave [write_file [file join $folder wave.txt] " 0 1.95 0\n 1e-9 1.95\n 2e-9 1.95 0\n"] 2 2e-9
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*line 2 has 2 fields*}

    test race_wave-1.2 {a wrdata file cut short of the stop time fails} -setup {
        set folder [temporary_folder]
    } -body {
        race::read_wave [write_file [file join $folder wave.txt] " 0 1.95 0\n 1e-9 1.95 0\n 2e-8 1.95 0\n"] 2 5.5e-8
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*stops at 2e-8 s*}

    test race_wave-1.3 {a missing wrdata file fails} -body {
        race::read_wave /nonexistent/wave.txt 2 5.5e-8
    } -returnCodes error -match glob -result {*no output file*}

    test race_wave-1.4 {an ngspice error line fails the run} -body {
        ngspice::failed_lines {{doAnalyses: TRAN:  Timestep too small; time = 6.2e-09}}
    } -result {{doAnalyses: TRAN:  Timestep too small; time = 6.2e-09}}

    # Missing netlist
    test race_netlist-1.1 {a missing netlist outside signoff fails the bench} -setup {
        set folder [temporary_folder]
    } -body {
        list [catch {exec tclsh [file join $root benches clock_race.tcl] -corner ff -temp 125 \
            -dir $folder -netlist /nonexistent/{cell}.spice} message] [string match {*no netlist*} $message]
    } -cleanup {
        file delete -force $folder
    } -result {1 1}

    test race_netlist-1.2 {a missing netlist under signoff fails the bench} -setup {
        set folder [temporary_folder]
        write_file [file join $folder header.spice] "* header\n"
        foreach {key value} [list HEADER [file join $folder header.spice] NETLIST [file join $folder cells.spice] \
                DIR $folder CORNER ff VDD 1.95 TEMP 125] {
            set ::env(SIGNOFF_$key) $value
        }
    } -body {
        list [catch {exec tclsh [file join $root benches clock_race.tcl]} message] [string match {*no netlist*} $message]
    } -cleanup {
        foreach key {HEADER NETLIST DIR CORNER VDD TEMP} {unset ::env(SIGNOFF_$key)}
        file delete -force $folder
    } -result {1 1}

    test race_netlist-1.3 {a netlist without a bench cell fails the bench} -setup {
        set folder [temporary_folder]
        write_file [file join $folder other.spice] ".subckt other a b\n.ends\n"
    } -body {
        list [catch {exec tclsh [file join $root benches clock_race.tcl] -corner ff -temp 125 \
            -dir $folder -netlist [file join $folder other.spice]} message] [string match {*no configuration*} $message]
    } -cleanup {
        file delete -force $folder
    } -result {1 1}

    # Report
    test race_report-1.1 {six points make a report whose first line names its generator} -setup {
        set folder [temporary_folder]
    } -body {
        race::report [file join $folder report.txt] [write_points $folder]
        set channel [open [file join $folder report.txt]]
        set lines [split [read $channel] \n]
        close $channel
        list [string match {Generated by benches/clock_race.tcl*make race*} [lindex $lines 0]] \
             [llength [lsearch -all $lines {margin *}]] \
             [llength [lsearch -all -regexp $lines {^(tt|ss|ff) +(-40|125) +\d\.\d{3} [a-z]+ }]]
    } -cleanup {
        file delete -force $folder
    } -result {1 42 6}

    test race_report-1.2 {a report without ff at 125 C fails} -setup {
        set folder [temporary_folder]
    } -body {
        race::report [file join $folder report.txt] [write_points $folder {{ff 125}}]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*at ff and 125 C*}

    test race_report-1.3 {a point in two results files fails} -setup {
        set folder [temporary_folder]
    } -body {
        set paths [write_points $folder]
        file copy [lindex $paths 0] [file join $folder copy.txt]
        race::report [file join $folder report.txt] [list {*}$paths [file join $folder copy.txt]]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*more than one results file*}

    test race_report-1.4 {a garbled margin line fails} -setup {
        set folder [temporary_folder]
    } -body {
        set paths [write_points $folder]
        write_file [lindex $paths 0] "margin tspc_hs__dff_1 tt -40 0.4 raced\n"
        race::report [file join $folder report.txt] $paths
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*not a margin line*}

    test race_report-1.5 {a missing configurations file fails} -setup {
        set folder [temporary_folder]
    } -body {
        set paths [write_points $folder]
        file delete [file join [file dirname [lindex $paths 0]] configurations.txt]
        race::report [file join $folder report.txt] $paths
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*no configurations file*}

    # Comparison with the committed report
    proc compare_with {dff} {
        set folder [temporary_folder]
        try {
            race::report [file join $folder report.txt] [write_points [file join $folder committed]]
            set paths [write_points [file join $folder later] {{ff 125}}]
            lappend paths [write_point [file join $folder later] ff 125 [list dff [list $dff raced]]]
            race::compare [file join $folder report.txt] $paths
            return pass
        } on error message {
            return [lindex [split $message \n] 1]
        } finally {
            file delete -force $folder
        }
    }

    test race_compare-1.1 {0.002 ns above the report passes} -body {
        compare_with 0.370
    } -result pass

    test race_compare-1.2 {0.003 ns above the report fails} -body {
        compare_with 0.371
    } -match glob -result {tspc_hs__dff_1 ff 125: 0.371 ns against 0.368 ns*}

    test race_compare-1.3 {0.002 ns below the report passes} -body {
        compare_with 0.366
    } -result pass

    test race_compare-1.4 {0.003 ns below the report fails} -body {
        compare_with 0.365
    } -match glob -result {tspc_hs__dff_1 ff 125: 0.365 ns against 0.368 ns*}

    test race_compare-1.5 {a run short of a reported point fails} -setup {
        set folder [temporary_folder]
    } -body {
        race::report [file join $folder report.txt] [write_points [file join $folder committed]]
        race::compare [file join $folder report.txt] [write_points [file join $folder later] {{tt -40}}]
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*tt -40 of * is in no results file*}

    test race_compare-1.6 {no results at all fail} -setup {
        set folder [temporary_folder]
    } -body {
        race::report [file join $folder report.txt] [write_points $folder]
        race::compare [file join $folder report.txt] {}
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*no results file given*}

    test race_compare-1.7 {a missing report fails} -body {
        race::compare /nonexistent/clock_race.txt {}
    } -returnCodes error -match glob -result {*no report*}

    # Held phase from the retention report
    proc held_ns {text} {
        set folder [temporary_folder]
        try {
            return [format %.2f [expr {[retention::held_phase [write_file [file join $folder retention.txt] $text]] * 1e9}]]
        } finally {
            file delete -force $folder
        }
    }

    proc retention_lines {times} {
        set lines {}
        foreach time $times {
            lappend lines "retention tspc_hs__nlatch_1 ff 125 clk_low q1_held y $time moved"
        }
        return [join $lines \n]\n
    }

    test race_held-1.1 {half a period at the lowest clock of the committed case} -body {
        format %.2f [expr {[retention::held_phase [file join $root tests cases retention_report.txt]] * 1e9}]
    } -result 90.15

    test race_held-1.2 {the worst time first or last gives the same phase} -body {
        list [held_ns [retention_lines {90.15 374.37 241.27}]] [held_ns [retention_lines {374.37 241.27 90.15}]]
    } -result {90.15 90.15}

    test race_held-1.3 {a lowest clock just under 10 MHz sets the phase} -body {
        held_ns [retention_lines {50.5 300}]
    } -result 50.50

    test race_held-1.4 {a lowest clock just over 10 MHz keeps half a period at 10 MHz} -body {
        held_ns [retention_lines {49.5 300}]
    } -result 50.00

    test race_held-1.5 {a missing retention report fails} -body {
        retention::held_phase /nonexistent/retention.txt
    } -returnCodes error -match glob -result {*no report*}

    test race_held-1.6 {a report with no result line fails} -body {
        held_ns "Worst over the cells at each point\n"
    } -returnCodes error -match glob -result {*holds no result line*}

    test race_held-1.7 {a garbled result line fails} -body {
        held_ns "retention tspc_hs__nlatch_1 ff 125 clk_low q1_held y ninety moved\n"
    } -returnCodes error -match glob -result {*cannot read the line*}

    test race_report-3.1 {runs with different held phases make no report} -setup {
        set folder [temporary_folder]
    } -body {
        set paths [write_points $folder]
        set path [file join $folder ff_125 configurations.txt]
        set channel [open $path]
        set text [read $channel]
        close $channel
        write_file $path [regsub {held ff 125 [0-9.]+} $text {held ff 125 90.2}]
        race::report [file join $folder report.txt] $paths
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*do not share one held phase*}

    # ngspice session of the nand2 configuration of the bench at ff, 1.95 V
    # and 125 C in folder; returns {session vdd}
    proc nand2_session {folder title} {
        set settings [bench::settings [list -corner ff -temp 125 -dir $folder] $race::cells]
        set vdd [dict get $settings vdd]
        set lines [race::circuit [dict get $settings netlist] nand2]
        lappend lines "vvpwr vpwr 0 $vdd"
        return [list [ngspice::start $folder [bench::deck $settings $title $lines]] $vdd]
    }

    # tspc_hs__nand2_nlatch_1 at ff, 1.95 V and 125 C, with A = B = 1 from
    # ideal sources and 4 fF on Q. CLK falls, rests low for the given time
    # between its ramps, and rises, both edges straight ramps at the CLK
    # max_transition of the committed ff Liberty. Whether Q stays above
    # VDD/2 from the start of the rising edge to the end of the held phase
    # after it.
    proc short_low_phase {low} {
        variable root
        set slew [expr {[retention::clock_slew [list [file join $root lib tspc_hs__ff_n40C_1v95.lib]] \
            tspc_hs__nand2_nlatch_1] * 1e-9}]
        set folder [temporary_folder]
        set held [retention::held_phase $race::retention_report]
        try {
            lassign [nand2_session $folder short_low_phase] session vdd
            try {
                set ramp [char::ramp $slew]
                set falling [expr {1e-9 + $ramp / 2.0}]
                set rising [expr {$falling + $ramp + $low}]
                set stop [expr {$rising + $held + 0.1e-9}]
                set clock [char::pwl 1 [list [list $falling 0 $slew] [list $rising 1 $slew]] $vdd]
                ngspice::command $session [join [list \
                    "alter @vnand2_held_clk\[pwl\] = \[ $clock \]" \
                    "alter @vnand2_held_a\[pwl\] = \[ [char::pwl 1 {} $vdd] \]" \
                    "tran 1p $stop 0 $race::max_step" "wrdata wave.txt v(nand2_held_q)" "destroy all"] \n]
                set wave [lrange [race::read_wave [file join $folder wave.txt] 1 $stop] 0 1]
            } finally {
                ngspice::stop $session
            }
        } finally {
            file delete -force $folder
        }
        set from [expr {$rising - $ramp / 2.0}]
        lassign [measure::extremes $wave $from] least
        puts [format "race_short: nand2 at ff and 125 C, %.1f ns low, %.3f ns edges: least Q %.3f V" \
            [expr {$low * 1e9}] [expr {$slew * 1e9}] $least]
        return [race::holds $wave 1 $vdd $from [expr {$rising + $held}]]
    }

    test race_short-1.1 {tspc_hs__nand2_nlatch_1 holds A&B = 1 through a rising CLK at its max_transition after 2.5 ns low} -body {
        short_low_phase 2.5e-9
    } -result 1

    # The nand2 margin of the bench at ff and 125 C is the least over its
    # stimuli: each searched alone, then all three as one search, as the
    # bench runs them. Returns the stimulus with the least margin alone and
    # whether the joint margin lies within 6 ps of it, the move that sharing
    # a transient's time steps gives (datasheet, section 6.1); the other two
    # stimuli lie over 50 ps above it.
    test race_short-1.2 {the nand2 margin is the least over the held, falling and short low phases, within 6 ps} -body {
        set folder [temporary_folder]
        set race::held [retention::held_phase $race::retention_report]
        try {
            lassign [nand2_session $folder race_short] session vdd
            try {
                set deck {nand2 {nand2_held nand2_falls nand2_short}}
                set alone [race::search_all $session $vdd $deck \
                    {held {nand2_held} falls {nand2_falls} short {nand2_short}}]
                set joint [race::search_all $session $vdd $deck $deck]
            } finally {
                ngspice::stop $session
            }
        } finally {
            file delete -force $folder
        }
        set least [measure::worst [lmap {name result} $alone {list $name [lindex $result 0]}] min]
        set together [lindex [dict get $joint nand2] 0]
        puts [format "race_short: alone %s, together %.3f ns" \
            [lmap {name result} $alone {format "%s %.3f" $name [lindex $result 0]}] $together]
        list [lindex $least 0] [expr {abs($together - [lindex $least 1]) <= 0.006}]
    } -result {short 1}
}

cleanupTests
