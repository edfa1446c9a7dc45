#------------------------------------------------------------------------------
# draw.tcl
# Writes cell layouts from their Tcl sources
#------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tech template.tcl]
source [file join $root tech dff.tcl]

# Committed layout against a freshly drawn one; returns a list of problems
proc drawn_differences {committed drawn} {
    foreach path [list $committed $drawn] {
        if {![file isfile $path]} {return [list "no file $path"]}
    }
    set texts {}
    foreach path [list $committed $drawn] {
        set channel [open $path]
        lappend texts [split [read $channel] \n]
        close $channel
    }
    lassign $texts old new
    if {[join $old \n] ne [join $new \n]} {
        set problems {}
    } else {
        return {}
    }
    set count [expr {max([llength $old], [llength $new])}]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $old $index] ne [lindex $new $index]} {
            lappend problems "$committed line [expr {$index + 1}]: [lindex $old $index] | drawn: [lindex $new $index]"
        }
    }

    # Lines past the shorter file read as empty, so a trailing blank line
    # shows only in the line count
    if {![llength $problems]} {
        lappend problems "$committed has [llength $old] lines, drawn has [llength $new]"
    }
    return $problems
}

# tclsh scripts/draw.tcl ?-compare? OUTDIR CELL...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set compare 0
    if {[lindex $argv 0] eq "-compare"} {
        set compare 1
        set argv [lrange $argv 1 end]
    }
    lassign $argv outdir
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/draw.tcl ?-compare? OUTDIR CELL..."
        exit 2
    }
    file mkdir $outdir
    set failed 0
    foreach cell [lrange $argv 1 end] {
        set source [file join $root cells $cell $cell.tcl]
        if {![file isfile $source]} {
            puts stderr "draw: no layout source $source"
            exit 1
        }
        source $source
        set drawn [file join $outdir $cell.mag]
        template::save $drawn
        if {!$compare} continue

        set problems [drawn_differences [file join $root cells $cell $cell.mag] $drawn]
        foreach problem [lrange $problems 0 4] {puts stderr "draw: $problem"}
        if {[llength $problems]} {
            puts stderr "draw: cells/$cell/$cell.mag differs from its Tcl source in [llength $problems] lines"
            set failed 1
        }
    }
    exit $failed
}
