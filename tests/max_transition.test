#------------------------------------------------------------------------------
# max_transition.test
# Clock race report reader and CLK max_transition check
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval max_transition_test {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable cases   [file join $root tests cases]
    variable script  [file join $root scripts max_transition.tcl]
    variable report  [file join $cases max_transition_race.txt]
    variable liberty [file join $cases max_transition.lib]
    variable empty   [file join $cases max_transition_empty.lib]

    source [file join [file dirname [file normalize [info script]]] common.tcl]
    uplevel #0 [list source $script]

    proc read_text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc write_text {path text} {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }

    # Text of a case file with one line replaced, or removed for an empty text
    proc edited {path old new} {
        set lines [split [read_text $path] \n]
        set index [lsearch -exact $lines $old]
        if {$index < 0} {error "no line \"$old\" in $path"}
        if {$new eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            set lines [lreplace $lines $index $index {*}[split $new \n]]
        }
        return [join $lines \n]
    }

    # Least margins of a report text, or the message of its failure
    proc least {text} {
        set folder [temporary_folder]
        try {
            set path [write_text [file join $folder race.txt] $text]
            if {[catch {max_transition::read_report $path} result]} {
                return [string map [list $path REPORT] $result]
            }
            return $result
        } finally {
            file delete -force $folder
        }
    }

    # Exit code and output of the check on a report text and Liberty files,
    # each given by its path or its text, with the temporary folder shown as
    # FOLDER and the cases folder as CASES
    proc check {report_text liberty_texts} {
        variable script
        variable cases
        set folder [temporary_folder]
        try {
            set report [file join $folder race.txt]
            if {$report_text ne ""} {write_text $report $report_text}
            set paths {}
            set index 0
            foreach entry $liberty_texts {
                if {[string first \n $entry] < 0} {
                    lappend paths $entry
                } else {
                    lappend paths [write_text [file join $folder test$index.lib] $entry]
                }
                incr index
            }
            set code [catch {exec [info nameofexecutable] $script -report $report {*}$paths 2>@1} output]
            regsub {\n?child process exited abnormally$} $output "" output
            return [list $code [string map [list $folder FOLDER $cases CASES] $output]]
        } finally {
            file delete -force $folder
        }
    }
}

# Reader
test max_transition-1.1 {least margin of each cell, rounded down to the ps, least last and least first} -body {
    max_transition::read_report $max_transition_test::report
} -result {tspc_test__flop_1 0.412 tspc_test__latch_1 0.350}

test max_transition-1.2 {the least is taken with the two unequal values swapped} -body {
    set max_transition_test::text [max_transition_test::edited $max_transition_test::report \
        "margin tspc_test__flop_1 ff 125 0.4129 raced" "margin tspc_test__flop_1 ff 125 3.000 bound"]
    set max_transition_test::text [string map {"margin tspc_test__flop_1 tt -40 3.000 bound" \
        "margin tspc_test__flop_1 tt -40 0.4129 raced"} $max_transition_test::text]
    dict get [max_transition_test::least $max_transition_test::text] tspc_test__flop_1
} -result 0.412

test max_transition-1.3 {a cell that raced at the floor has a margin of 0} -body {
    max_transition_test::least [max_transition_test::edited $max_transition_test::report \
        "margin tspc_test__latch_1 ff 125 0.351 raced" "margin tspc_test__latch_1 ff 125 0 floor"]
} -result {tspc_test__flop_1 0.412 tspc_test__latch_1 0.000}

test max_transition-1.4 {a margin line with a field missing fails} -body {
    max_transition_test::least [max_transition_test::edited $max_transition_test::report \
        "margin tspc_test__latch_1 ff 125 0.351 raced" "margin tspc_test__latch_1 ff 125 0.351"]
} -match glob -result {max_transition: REPORT:24 is not "margin CELL CORNER TEMP SLEW_NS STATE": *}

test max_transition-1.5 {a margin line with an unknown state, corner or slew fails} -body {
    lmap new {
        "margin tspc_test__latch_1 ff 125 0.351 held"
        "margin tspc_test__latch_1 nokit 125 0.351 raced"
        "margin tspc_test__latch_1 ff 125 0.35x raced"
        "margin tspc_test__latch_1 ff 125 0.351 floor"
    } {
        max_transition_test::least [max_transition_test::edited $max_transition_test::report \
            "margin tspc_test__latch_1 ff 125 0.351 raced" $new]
    }
} -result {{max_transition: REPORT:24 has the state "held", not one of raced, bound, floor} {max_transition: REPORT:24 names the corner "nokit", not one of tt, ss, ff} {max_transition: REPORT:24 is not "margin CELL CORNER TEMP SLEW_NS STATE": "margin tspc_test__latch_1 ff 125 0.35x raced"} {max_transition: REPORT:24 raced at the search's floor but gives a slew of 0.351 ns, not 0}}

test max_transition-1.6 {a report with no margin line fails} -body {
    max_transition_test::least "Clock race\n\nmargins follow in a later release\n"
} -result {max_transition: REPORT has no margin line}

test max_transition-1.7 {a missing report fails} -body {
    max_transition::read_report [file join $max_transition_test::cases no_such_report.txt]
} -returnCodes error -match glob -result {max_transition: cannot read the clock race report */no_such_report.txt}

test max_transition-1.8 {a cell with a point fewer than another fails} -body {
    max_transition_test::least [max_transition_test::edited $max_transition_test::report \
        "margin tspc_test__latch_1 ss -40 1.250 raced" ""]
} -result {max_transition: REPORT gives tspc_test__latch_1 at the points {ff -40, ff 125, ss 125, tt -40, tt 125}, but tspc_test__flop_1 at {ff -40, ff 125, ss -40, ss 125, tt -40, tt 125}}

test max_transition-1.9 {a repeated point fails} -body {
    max_transition_test::least [max_transition_test::edited $max_transition_test::report \
        "margin tspc_test__latch_1 ss -40 1.250 raced" "margin tspc_test__latch_1 ss 125 1.250 raced"]
} -result {max_transition: REPORT:22 repeats tspc_test__latch_1 at ss and 125 C}

test max_transition-1.10 {a prose line that starts with the word margin fails} -body {
    max_transition_test::least [max_transition_test::edited $max_transition_test::report \
        "margins are the largest 20-80 % CLK slews in ns at which each cell held." "margin: the largest CLK slew that held"]
} -result {max_transition: REPORT:6 is not "margin CELL CORNER TEMP SLEW_NS STATE": "margin: the largest CLK slew that held"}

# Check
test max_transition-2.1 {the least margin in every clocked cell passes, one line each} -body {
    max_transition_test::check [max_transition_test::read_text $max_transition_test::report] \
        [list $max_transition_test::liberty]
} -result {0 {CASES/max_transition.lib tspc_test__flop_1 CLK found 0.412 expected 0.412: pass
CASES/max_transition.lib tspc_test__latch_1 CLK found 0.350 expected 0.350: pass}}

test max_transition-2.2 {a CLK max_transition 1 ps past the least margin fails} -body {
    max_transition_test::check [max_transition_test::read_text $max_transition_test::report] \
        [list [string map {"max_transition : 0.412;" "max_transition : 0.413;"} \
            [max_transition_test::read_text $max_transition_test::liberty]]]
} -result {1 {FOLDER/test0.lib tspc_test__flop_1 CLK found 0.413 expected 0.412: fail
FOLDER/test0.lib tspc_test__latch_1 CLK found 0.350 expected 0.350: pass
max_transition: 1 clock pins fail}}

test max_transition-2.3 {a CLK max_transition 1 ps below the least margin fails} -body {
    max_transition_test::check [max_transition_test::read_text $max_transition_test::report] \
        [list [string map {"max_transition : 0.35;" "max_transition : 0.349;"} \
            [max_transition_test::read_text $max_transition_test::liberty]]]
} -result {1 {FOLDER/test0.lib tspc_test__flop_1 CLK found 0.412 expected 0.412: pass
FOLDER/test0.lib tspc_test__latch_1 CLK found 0.349 expected 0.350: fail
max_transition: 1 clock pins fail}}

test max_transition-2.4 {a clocked cell missing from the report fails} -body {
    set max_transition_test::text [max_transition_test::read_text $max_transition_test::report]
    set max_transition_test::text [join [lsearch -all -inline -not [split $max_transition_test::text \n] \
        "margin tspc_test__latch_1 *"] \n]
    max_transition_test::check $max_transition_test::text [list $max_transition_test::liberty]
} -result {1 {CASES/max_transition.lib tspc_test__flop_1 CLK found 0.412 expected 0.412: pass
CASES/max_transition.lib tspc_test__latch_1 CLK found 0.350 expected none: fail, the clock race report has no margin of tspc_test__latch_1
max_transition: 1 clock pins fail}}

test max_transition-2.5 {a clock pin without max_transition fails} -body {
    max_transition_test::check [max_transition_test::read_text $max_transition_test::report] \
        [list [string map {"max_transition : 0.412;" ""} [max_transition_test::read_text $max_transition_test::liberty]]]
} -result {1 {FOLDER/test0.lib tspc_test__flop_1 CLK found none expected 0.412: fail, CLK has no max_transition
FOLDER/test0.lib tspc_test__latch_1 CLK found 0.350 expected 0.350: pass
max_transition: 1 clock pins fail}}

test max_transition-2.6 {a Liberty file with no cell fails} -body {
    max_transition_test::check [max_transition_test::read_text $max_transition_test::report] \
        [list $max_transition_test::liberty $max_transition_test::empty]
} -result {1 {CASES/max_transition.lib tspc_test__flop_1 CLK found 0.412 expected 0.412: pass
CASES/max_transition.lib tspc_test__latch_1 CLK found 0.350 expected 0.350: pass
CASES/max_transition_empty.lib holds no cell: fail
max_transition: 1 clock pins fail}}

test max_transition-2.7 {a Liberty file with no clocked cell fails} -body {
    max_transition_test::check [max_transition_test::read_text $max_transition_test::report] \
        [list [string map {"clock : true;" ""} [max_transition_test::read_text $max_transition_test::liberty]]]
} -result {1 {FOLDER/test0.lib holds no cell with a clock pin: fail
max_transition: 1 clock pins fail}}

test max_transition-2.8 {a missing report fails before any Liberty is read} -body {
    max_transition_test::check "" [list $max_transition_test::liberty]
} -result {1 {max_transition: cannot read the clock race report FOLDER/race.txt}}

test max_transition-2.9 {a garbled margin line fails the check} -body {
    max_transition_test::check [max_transition_test::edited $max_transition_test::report \
        "margin tspc_test__flop_1 tt 125 1.204 raced" "margin tspc_test__flop_1 tt 125 1.204 raced twice"] \
        [list $max_transition_test::liberty]
} -result {1 {max_transition: FOLDER/race.txt:14 is not "margin CELL CORNER TEMP SLEW_NS STATE": "margin tspc_test__flop_1 tt 125 1.204 raced twice"}}

test max_transition-2.10 {a missing or garbled Liberty file fails} -body {
    list [lindex [max_transition_test::check [max_transition_test::read_text $max_transition_test::report] \
            [list [file join $max_transition_test::cases no_such.lib]]] 0] \
        [max_transition_test::check [max_transition_test::read_text $max_transition_test::report] \
            [list [file join $max_transition_test::cases garbled_brace.lib]]]
} -result {1 {1 {liberty: CASES/garbled_brace.lib:17: group pin (CLK) inside pin (D) of line 13; a closing brace is missing}}}

test max_transition-2.11 {no Liberty file is a usage error} -body {
    max_transition_test::check [max_transition_test::read_text $max_transition_test::report] {}
} -result {1 {max_transition: a report and at least one Liberty file are needed
usage: tclsh scripts/max_transition.tcl -report REPORT LIB ?LIB ...?}}

namespace delete max_transition_test
cleanupTests
