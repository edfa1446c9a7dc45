#------------------------------------------------------------------------------
# ngspice.tcl
# One interactive ngspice session over a pipe
#------------------------------------------------------------------------------

namespace eval ngspice {
    variable marker     "@@tspc_hs_done@@"
    variable most_lines 200000

    # Lines that make a run worthless
    variable failures {
        {^\s*(Error|ERROR|Fatal|FATAL)\y}
        {^\s*error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such vector}
        {no such command}
        {could not find a valid modelname}
        {Unable to open}
        {is not a valid .* line}
        {^Undefined parameter}
        {Too (few|many) parameters for subcircuit}
        {doAnalyses: .*}
    }
}

# Start ngspice on a deck in its own folder. The folder gets the start-up file
# that sets one thread and the kit's HSPICE compatibility mode.
proc ngspice::start {folder deck} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "set wr_singlescale"
    close $channel

    set channel [open [file join $folder deck.sp] w]
    puts $channel $deck
    close $channel

    set ::env(SPICE_USERINIT_DIR) $folder
    set here [pwd]
    cd $folder
    try {
        set session [open [list |ngspice -p deck.sp 2>@1] r+]
    } finally {
        cd $here
    }
    fconfigure $session -buffering line -translation lf
    set session [dict create channel $session folder $folder]
    set loading [command $session "echo loaded"]
    if {"loaded" ni $loading} {
        error "ngspice: the deck did not load:\n[join [lrange $loading end-20 end] \n]"
    }
    return $session
}

# Send commands and return the lines printed before the marker. Any line
# that marks a failed run is an error.
proc ngspice::command {session text} {
    variable marker
    variable most_lines
    set channel [dict get $session channel]
    if {[catch {
        puts $channel $text
        puts $channel "echo $marker"
    } problem]} {
        error "ngspice: the session has ended ($problem)"
    }
    set lines {}
    while 1 {
        if {[gets $channel line] < 0} {
            error "ngspice: the session ended while running: $text\n[join [lrange $lines end-20 end] \n]"
        }
        if {$line eq $marker} break
        lappend lines $line
        if {[llength $lines] > $most_lines} {
            error "ngspice: more than $most_lines lines from: $text"
        }
    }
    set bad [failed_lines $lines]
    if {[llength $bad]} {
        error "ngspice: [lindex $bad 0] (in: [string range $text 0 200])"
    }
    return $lines
}

proc ngspice::failed_lines {lines} {
    variable failures
    set found {}
    foreach line $lines {
        foreach pattern $failures {
            if {[regexp -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

proc ngspice::stop {session} {
    set channel [dict get $session channel]
    catch {puts $channel "quit"}
    catch {close $channel}
}

# Columns of a wrdata file written with one time column; a line that is not
# the expected count of numbers is an error
proc ngspice::read_table {path count} {
    if {![file exists $path]} {
        error "ngspice: no output file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set columns [lrepeat [expr {$count + 1}] {}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != $count + 1} {
            error "ngspice: $path line $number has [llength $words] fields, not [expr {$count + 1}]"
        }
        set index 0
        foreach word $words {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "ngspice: $path line $number holds '$word', not a number"
            }
            lset columns $index end+1 $word
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "ngspice: $path holds fewer than two points"
    }
    return $columns
}
