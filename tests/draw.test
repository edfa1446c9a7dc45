#------------------------------------------------------------------------------
# draw.test
# Layout writer and committed layouts
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval draw_test {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root scripts draw.tcl]

    # Cells with a layout source
    proc cells {} {
        variable root
        set result {}
        foreach folder [lsort [glob -nocomplain -type d -directory [file join $root cells] *]] {
            set cell [file tail $folder]
            if {[file isfile [file join $folder $cell.tcl]]} {lappend result $cell}
        }
        return $result
    }

    source [file join [file dirname [file normalize [info script]]] common.tcl]

    # Exit code and output of a draw.tcl run
    proc run {script args} {
        set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
        if {!$status} {return [list 0 $output]}
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {return -options $options $output}
        regsub {\n?child process exited abnormally$} $output "" output
        return [list [lindex $code 2] $output]
    }

    proc redraw {cell} {
        variable script
        set folder [temporary_folder]
        try {
            return [run $script -compare $folder $cell]
        } finally {
            file delete -force $folder
        }
    }

    # Copy of the tree that draw.tcl needs for one cell
    proc copy_root {cell folder} {
        variable root
        foreach part {tech scripts} {
            file copy [file join $root $part] [file join $folder $part]
        }
        file mkdir [file join $folder cells]
        file copy [file join $root cells $cell] [file join $folder cells $cell]
    }

    proc read_lines {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return [split $text \n]
    }

    proc write_lines {path lines} {
        set channel [open $path w]
        puts -nonewline $channel [join $lines \n]
        close $channel
    }

    proc committed_layout {} {
        variable root
        set cell [lindex [cells] 0]
        return [file join $root cells $cell $cell.mag]
    }

    # First rect line with its last coordinate one unit larger
    proc nudged {lines} {
        set index [lsearch -regexp $lines {^rect }]
        set fields [lindex $lines $index]
        lset fields end [expr {[lindex $fields end] + 1}]
        lset lines $index [join $fields]
        return $lines
    }

    # Committed layout and an edited copy, written into folder
    proc layout_copies {folder edit} {
        set lines [read_lines [committed_layout]]
        switch -- $edit {
            same   {set edited $lines}
            nudged {set edited [nudged $lines]}
            extra  {set edited [linsert $lines end-1 "rect 0 0 1 1"]}
            blank  {set edited [linsert $lines end-1 ""]}
        }
        set plain   [file join $folder plain.mag]
        set changed [file join $folder edited.mag]
        write_lines $plain $lines
        write_lines $changed $edited
        return [list $plain $changed]
    }

    # Lines of a test cell of the given sites, pin A and extra shapes
    proc written {sites shapes} {
        template::frame testcell $sites {A VGND VNB VPB VPWR}
        template::pin A input 0.10 2.00 0.27 2.30
        namespace eval ::template $shapes
        set folder [temporary_folder]
        try {
            template::save [file join $folder testcell.mag]
            return [read_lines [file join $folder testcell.mag]]
        } finally {
            file delete -force $folder
        }
    }

    # Lines under the << name >> heading
    proc section {lines name} {
        set start [lsearch -exact $lines "<< $name >>"]
        if {$start < 0} {return {}}
        set result {}
        foreach line [lrange $lines $start+1 end] {
            if {[string match "<< *" $line]} break
            lappend result $line
        }
        return $result
    }

    proc tiles {lines type} {
        set result {}
        foreach line [section $lines $type] {
            lappend result [lrange $line 1 end]
        }
        return $result
    }

    proc area {rects} {
        set total 0
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            incr total [expr {($x2 - $x1) * ($y2 - $y1)}]
        }
        return $total
    }

    # Area of the rects inside box
    proc covered {rects box} {
        set total 0
        foreach rect $rects {
            set common [template::overlap $rect $box]
            if {$common ne ""} {incr total [area [list $common]]}
        }
        return $total
    }

    # Area of each box covered by tiles of one type
    proc coverage {lines type boxes} {
        set result {}
        foreach box $boxes {lappend result [covered [tiles $lines $type] $box]}
        return $result
    }

    proc overlapping {rects} {
        set total 0
        for {set first 0} {$first < [llength $rects]} {incr first} {
            foreach other [lrange $rects $first+1 end] {
                incr total [covered [list [lindex $rects $first]] $other]
            }
        }
        return $total
    }

    # Pieces of a outside b, measured against both
    proc describe {pieces a b} {
        return [list count [llength $pieces] area [area $pieces] \
                    outside_a [expr {[area $pieces] - [covered $pieces $a]}] \
                    inside_b [covered $pieces $b] overlapping [overlapping $pieces]]
    }

    # Left and right edges of each implant hint
    proc hint_spans {sites} {
        set result {}
        foreach line [section [written $sites {}] properties] {
            lassign $line word key x1 y1 x2 y2
            if {$key in {MASKHINTS_NSDM MASKHINTS_PSDM MASKHINTS_NPC}} {
                lappend result $key $x1 $x2
            }
        }
        return $result
    }

    variable crossing {
        rect ndiff 0.20 0.36 0.80 1.00
        rect poly  0.40 0.20 0.55 1.20
    }
    variable contact {
        rect ndiff  0.20 0.36 0.80 1.00
        rect locali 0.25 0.40 0.70 0.95
        rect ndiffc 0.30 0.50 0.47 0.67
    }

    variable outer    {0 0 10 10}
    variable inner    {2 3 5 7}
    variable disjoint {20 20 30 30}
    variable touching {10 0 20 10}
}

source $draw_test::script

# Committed layouts
test draw-1.0 {cells with a layout source exist} -body {
    expr {[llength [draw_test::cells]] > 0}
} -result 1

foreach draw_test::cell [draw_test::cells] {
    test draw-1.$draw_test::cell "$draw_test::cell redraws to its committed layout" \
        -body [list draw_test::redraw $draw_test::cell] -result {0 {}}
}

# Comparison of layout files
test draw-2.1 {equal files have no differences} -setup {
    set draw_test::folder [draw_test::temporary_folder]
} -body {
    drawn_differences {*}[draw_test::layout_copies $draw_test::folder same]
} -cleanup {
    file delete -force $draw_test::folder
} -result {}

test draw-2.2 {coordinate one unit off is a difference} -setup {
    set draw_test::folder [draw_test::temporary_folder]
} -body {
    drawn_differences {*}[draw_test::layout_copies $draw_test::folder nudged]
} -cleanup {
    file delete -force $draw_test::folder
} -match glob -result {{*/plain.mag line 6: rect * | drawn: rect *}}

test draw-2.3 {coordinate one unit off is a difference, files swapped} -setup {
    set draw_test::folder [draw_test::temporary_folder]
} -body {
    drawn_differences {*}[lreverse [draw_test::layout_copies $draw_test::folder nudged]]
} -cleanup {
    file delete -force $draw_test::folder
} -match glob -result {{*/edited.mag line 6: rect * | drawn: rect *}}

test draw-2.4 {extra line at the end is a difference} -setup {
    set draw_test::folder [draw_test::temporary_folder]
} -body {
    drawn_differences {*}[draw_test::layout_copies $draw_test::folder extra]
} -cleanup {
    file delete -force $draw_test::folder
} -match glob -result {{*/plain.mag line * | drawn: rect 0 0 1 1}}

test draw-2.5 {extra empty line at the end is a difference} -setup {
    set draw_test::folder [draw_test::temporary_folder]
} -body {
    set draw_test::problems [drawn_differences {*}[draw_test::layout_copies $draw_test::folder blank]]
    expr {[llength $draw_test::problems] > 0}
} -cleanup {
    file delete -force $draw_test::folder
} -result 1

test draw-2.6 {missing committed file is a problem} -setup {
    set draw_test::folder [draw_test::temporary_folder]
} -body {
    drawn_differences [file join $draw_test::folder nofile.mag] \
        [lindex [draw_test::layout_copies $draw_test::folder same] 1]
} -cleanup {
    file delete -force $draw_test::folder
} -match glob -result {{no file */nofile.mag}}

test draw-2.7 {missing drawn file is a problem} -setup {
    set draw_test::folder [draw_test::temporary_folder]
} -body {
    drawn_differences [lindex [draw_test::layout_copies $draw_test::folder same] 0] \
        [file join $draw_test::folder nofile.mag]
} -cleanup {
    file delete -force $draw_test::folder
} -match glob -result {{no file */nofile.mag}}

# Exit code of draw.tcl -compare
test draw-3.1 {copied tree compares clean} -setup {
    set draw_test::folder [draw_test::temporary_folder]
    set draw_test::cell [lindex [draw_test::cells] 0]
    draw_test::copy_root $draw_test::cell $draw_test::folder
} -body {
    draw_test::run [file join $draw_test::folder scripts draw.tcl] \
        -compare [file join $draw_test::folder build] $draw_test::cell
} -cleanup {
    file delete -force $draw_test::folder
} -result {0 {}}

test draw-3.2 {edited committed layout fails the comparison} -setup {
    set draw_test::folder [draw_test::temporary_folder]
    set draw_test::cell [lindex [draw_test::cells] 0]
    draw_test::copy_root $draw_test::cell $draw_test::folder
    set draw_test::layout [file join $draw_test::folder cells $draw_test::cell $draw_test::cell.mag]
    draw_test::write_lines $draw_test::layout \
        [draw_test::nudged [draw_test::read_lines $draw_test::layout]]
} -body {
    draw_test::run [file join $draw_test::folder scripts draw.tcl] \
        -compare [file join $draw_test::folder build] $draw_test::cell
} -cleanup {
    file delete -force $draw_test::folder
} -match glob -result {1 {draw: * line 6: *differs from its Tcl source in 1 lines}}

test draw-3.3 {cell without a source fails} -setup {
    set draw_test::folder [draw_test::temporary_folder]
} -body {
    draw_test::run $draw_test::script -compare $draw_test::folder nocell
} -cleanup {
    file delete -force $draw_test::folder
} -match glob -result {1 {draw: no layout source */cells/nocell/nocell.tcl}}

# Writer
test draw-4.1 {save writes the pin label and port} -body {
    lrange [draw_test::section [draw_test::written 2 {}] labels] end-1 end
} -result {{flabel locali s 20 400 54 460 0 FreeSans 80 0 0 0 A} {port 1 nsew signal input}}

test draw-4.2 {poly across ndiff gives scnmos at the crossing} -body {
    draw_test::tiles [draw_test::written 2 $draw_test::crossing] scnmos
} -result {{80 72 110 200}}

test draw-4.3 {ndiff gives up the crossing and keeps the rest} -body {
    draw_test::coverage [draw_test::written 2 $draw_test::crossing] ndiff \
        {{80 72 110 200} {40 72 160 200}}
} -result {0 11520}

test draw-4.4 {ndiffc takes its square out of ndiff} -body {
    set draw_test::lines [draw_test::written 2 $draw_test::contact]
    list [draw_test::tiles $draw_test::lines ndiffc] \
        [draw_test::coverage $draw_test::lines ndiff {{60 100 94 134} {40 72 160 200}}]
} -result {{{60 100 94 134}} {0 14204}}

test draw-4.5 {ndiffc takes its square out of locali} -body {
    draw_test::coverage [draw_test::written 2 $draw_test::contact] locali \
        {{60 100 94 134} {50 80 140 190}}
} -result {0 8744}

test draw-4.6 {unknown layer is an error} -body {
    template::rect nolayer 0 0 1 1
} -returnCodes error -result {template: unknown layer nolayer}

test draw-4.7 {rectangle without width is an error} -body {
    template::rect poly 0.5 0.2 0.5 1.0
} -returnCodes error -result {template: empty poly rectangle 0.5 0.2 0.5 1.0}

test draw-4.8 {label outside the port order is an error} -setup {
    set draw_test::folder [draw_test::temporary_folder]
} -body {
    template::frame testcell 2 {A VGND VNB VPB VPWR}
    template::pin A input 0.10 2.00 0.27 2.30
    template::pin B input 0.30 2.00 0.47 2.30
    template::save [file join $draw_test::folder testcell.mag]
} -cleanup {
    file delete -force $draw_test::folder
} -returnCodes error -result {template: port B is not in the port order of testcell}

test draw-4.9 {port without a label is an error} -setup {
    set draw_test::folder [draw_test::temporary_folder]
} -body {
    template::frame testcell 2 {A VGND VNB VPB VPWR}
    template::save [file join $draw_test::folder testcell.mag]
} -cleanup {
    file delete -force $draw_test::folder
} -returnCodes error -result {template: port A of testcell has no label}

# A pin drawn as two labelled shapes must not stand in for another port
test draw-4.10 {port without a label beside a port with two is an error} -setup {
    set draw_test::folder [draw_test::temporary_folder]
} -body {
    template::frame testcell 2 {A B VGND VNB VPB VPWR}
    template::pin A input 0.10 2.00 0.27 2.30
    template::pin A input 0.10 1.20 0.27 1.50
    template::save [file join $draw_test::folder testcell.mag]
} -cleanup {
    file delete -force $draw_test::folder
} -returnCodes error -result {template: port B of testcell has no label}

test draw-4.11 {implant hints span two sites} -body {
    draw_test::hint_spans 2
} -result {MASKHINTS_NSDM 0 192 MASKHINTS_PSDM 0 192 MASKHINTS_NPC 0 192}

test draw-4.12 {implant hints span nine sites} -body {
    draw_test::hint_spans 9
} -result {MASKHINTS_NSDM 0 864 MASKHINTS_PSDM 0 864 MASKHINTS_NPC 0 864}

# Rectangle arithmetic
test draw-5.1 {minus of a rectangle inside the other is empty} -body {
    template::minus $draw_test::inner $draw_test::outer
} -result {}

test draw-5.2 {minus of an inner rectangle leaves four pieces around it} -body {
    draw_test::describe [template::minus $draw_test::outer $draw_test::inner] \
        $draw_test::outer $draw_test::inner
} -result {count 4 area 88 outside_a 0 inside_b 0 overlapping 0}

test draw-5.3 {minus of a disjoint or touching rectangle keeps a} -body {
    list [template::minus $draw_test::outer $draw_test::disjoint] \
        [template::minus $draw_test::outer $draw_test::touching]
} -result {{{0 0 10 10}} {{0 0 10 10}}}

test draw-5.4 {subtract of a covering cutter is empty} -body {
    template::subtract [list $draw_test::inner] [list $draw_test::outer]
} -result {}

test draw-5.5 {subtract of an inner cutter leaves four pieces around it} -body {
    draw_test::describe [template::subtract [list $draw_test::outer] [list $draw_test::inner]] \
        $draw_test::outer $draw_test::inner
} -result {count 4 area 88 outside_a 0 inside_b 0 overlapping 0}

test draw-5.6 {subtract of a disjoint cutter keeps a} -body {
    template::subtract [list $draw_test::outer] [list $draw_test::disjoint]
} -result {{0 0 10 10}}

# Shared flip-flop drawing
test draw-6.1 {tall output stage of an even finger count is an error} -body {
    dff::tall_output 4
} -returnCodes error -result {dff: tall output stage of 4 fingers, not an odd count}

test draw-6.2 {tall output stage of no fingers is an error} -body {
    dff::tall_output 0
} -returnCodes error -result {dff: tall output stage of 0 fingers, not an odd count}

test draw-6.3 {garbled finger count is an error} -body {
    dff::tall_output five
} -returnCodes error -result {dff: tall output stage of five fingers, not an odd count}

cleanupTests
