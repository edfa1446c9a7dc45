#------------------------------------------------------------------------------
# all.tcl
# Runs every test file and checks known misses
#------------------------------------------------------------------------------

package require tcltest 2.5

# Everything runs inside a procedure, so that a test file that sets a global
# variable can't change the lists and counts below
proc run_all {} {
    set folder [file dirname [file normalize [info script]]]

    # Known misses list: test name, then reason
    set known {}
    set channel [open [file join $folder known_misses]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set known $name $reason
    }
    close $channel

    # Report of tcltest, shown after each file. tcltest writes its report only
    # to stdout, stderr or a named file, so the report goes through a file.
    set channel [file tempfile report all_tests.log]
    close $channel
    tcltest::configure -verbose {body pass skip error} -outfile $report
    set reader [open $report]
    set text   ""

    # Test files
    set file_errors 0
    foreach file [lsort [glob -directory $folder *.test]] {
        set broken_file [catch {uplevel #0 [list source $file]} message]
        flush [tcltest::outputChannel]
        set part [read $reader]
        puts -nonewline $part
        append text $part
        if {$broken_file} {
            puts "error in [file tail $file]: $message"
            incr file_errors
        }
    }
    tcltest::configure -outfile stdout
    close $reader
    file delete $report

    # Results from the tcltest report lines
    set passed  {}
    set failed  {}
    set skipped {}
    foreach line [split $text \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            lappend passed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED:} $line -> name]} {
            lappend skipped $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend failed $name
        }
    }

    # Failures against the list
    set broken $file_errors
    foreach name $failed {
        if {[dict exists $known $name]} {
            puts "known miss: $name [dict get $known $name]"
        } else {
            incr broken
        }
    }
    dict for {name reason} $known {
        if {$name in $passed} {
            puts "listed miss now passes: $name"
            incr broken
        } elseif {$name ni $failed && $name ni $skipped} {
            puts "listed miss not run: $name"
            incr broken
        }
    }

    # Summary
    set failures [expr {[llength $failed] + $file_errors}]
    set summary  "[llength $passed] passed, $failures failed"
    if {[llength $skipped]} {
        append summary ", [llength $skipped] skipped"
    }
    puts $summary

    # A run that read no test result is no pass
    if {![llength $passed] && ![llength $failed]} {
        puts "no test result was read"
        incr broken
    }
    exit [expr {$broken > 0}]
}

run_all
