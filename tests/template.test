#------------------------------------------------------------------------------
# template.test
# Row template against the kit's GDS
#------------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set folder [file dirname [file normalize [info script]]]
source [file join $folder .. tech template.tcl]
source [file join $folder .. scripts gds.tcl]

# Kit cell of known width
set kit_cell  sky130_fd_sc_hs__inv_1
set kit_width 1.44

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# The kit merges its li1 rails with cell wiring, so a template li1 rail
# only has to lie inside a kit shape and share its outer edge and width
proc box_matches {name box shape tolerance} {
    lassign $box   x1 y1 x2 y2
    lassign $shape left bottom right top
    if {![near $x1 $left $tolerance] || ![near $x2 $right $tolerance]} {
        return 0
    }

    set low    [near $y1 $bottom $tolerance]
    set high   [near $y2 $top $tolerance]
    set within [expr {$y1 >= $bottom - $tolerance && $y2 <= $top + $tolerance}]
    switch -- $name {
        li1_vgnd {return [expr {$low && $within}]}
        li1_vpwr {return [expr {$high && $within}]}
        default  {return [expr {$low && $high}]}
    }
}

proc format_box {box} {
    set values {}
    foreach value $box {lappend values [format %.3f $value]}
    return $values
}

# Template shapes that match no shape of the cell, as messages
proc template_matches_gds {file cell width} {
    set tolerance  0.001
    set kit_boxes  {}
    set mismatches {}
    foreach name [template::names] {
        set layer [template::layer $name]
        if {![dict exists $kit_boxes $layer]} {
            dict set kit_boxes $layer [gds::boxes $file $cell {*}$layer]
        }

        set box     [template::box $name $width]
        set matched 0
        foreach shape [dict get $kit_boxes $layer] {
            if {[box_matches $name $box $shape $tolerance]} {
                set matched 1
                break
            }
        }
        if {!$matched} {
            lappend mismatches "$name {[format_box $box]} matches no shape\
                                on [join $layer /] of $cell"
        }
    }
    return $mismatches
}

proc template_matches_kit {kit cell width} {
    return [template_matches_gds [template::kit_gds $kit] $cell $width]
}

# Template shapes with one box moved up by delta, um
proc moved_shapes {name delta} {
    set shapes $template::shapes
    set index  [lsearch -exact $shapes $name]
    foreach column {3 5} {
        set value [lindex $shapes $index+$column]
        lset shapes $index+$column [expr {$value + $delta}]
    }
    return $shapes
}

# Temporary file holding the given bytes
proc temporary_file {bytes} {
    set channel [file tempfile path template_test.gds]
    fconfigure $channel -translation binary
    puts -nonewline $channel $bytes
    close $channel
    return $path
}

# GDSII record of the given type, datatype byte 0
proc record {code {body ""}} {
    set length [expr {4 + [string length $body]}]
    return [binary format Scc $length $code 0]$body
}

# Template against the kit
test template-1.1 {template matches the kit cell} -body {
    template_matches_kit sky130hs $kit_cell $kit_width
} -result {}

test template-1.2 {nwell moved by 0.01 um is a mismatch} -setup {
    set saved $template::shapes
    set template::shapes [moved_shapes nwell 0.01]
} -body {
    set mismatches [template_matches_kit sky130hs $kit_cell $kit_width]
    list [llength $mismatches] [lindex $mismatches 0 0]
} -cleanup {
    set template::shapes $saved
} -result {1 nwell}

test template-1.3 {li1 VPWR rail moved by 0.01 um is a mismatch} -setup {
    set saved $template::shapes
    set template::shapes [moved_shapes li1_vpwr -0.01]
} -body {
    set mismatches [template_matches_kit sky130hs $kit_cell $kit_width]
    list [llength $mismatches] [lindex $mismatches 0 0]
} -cleanup {
    set template::shapes $saved
} -result {1 li1_vpwr}

# Checks that cannot run
test template-2.1 {unknown kit is an error} -body {
    template_matches_kit nokit $kit_cell $kit_width
} -returnCodes error -result {template: no GDS known for kit nokit}

test template-2.2 {kit GDS missing under FLOW_HOME is an error} -setup {
    set saved $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [file join $folder no_flow_home]
} -body {
    template_matches_kit sky130hs $kit_cell $kit_width
} -cleanup {
    set ::env(FLOW_HOME) $saved
} -returnCodes error -match glob \
  -result {template: GDS of kit sky130hs not found at *}

test template-2.3 {missing GDS file is an error} -body {
    template_matches_gds [file join $folder no_such.gds] $kit_cell $kit_width
} -returnCodes error -match glob -result {gds: cannot read *}

test template-2.4 {junk file is an error} -setup {
    set path [temporary_file [binary format H* 0badc0ffee]]
} -body {
    template_matches_gds $path $kit_cell $kit_width
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {gds: * is not a GDSII stream}

test template-2.5 {truncated kit GDS is an error} -setup {
    set channel [open [template::kit_gds sky130hs] rb]
    set path    [temporary_file [read $channel 2000]]
    close $channel
} -body {
    template_matches_gds $path $kit_cell $kit_width
} -cleanup {
    file delete $path
} -returnCodes error -match glob \
  -result {gds: * is truncated at byte 2000, before ENDLIB}

test template-2.6 {records out of sequence are an error} -setup {
    set bytes [record 0 [binary format S 600]][record 1 [string repeat \0 24]]
    append bytes [record 7] [record 4]
    set path [temporary_file $bytes]
} -body {
    template_matches_gds $path $kit_cell $kit_width
} -cleanup {
    file delete $path
} -returnCodes error -match glob \
  -result {gds: * has record ENDSTR * out of sequence *}

test template-2.7 {cell not in the GDS is an error} -body {
    template_matches_kit sky130hs sky130_fd_sc_hs__nocell $kit_width
} -returnCodes error -match glob \
  -result {gds: * has no structure sky130_fd_sc_hs__nocell}

# Reader
test gds-1.1 {cell without shapes on a layer gives no boxes} -body {
    gds::boxes [template::kit_gds sky130hs] $kit_cell 255 0
} -result {}

cleanupTests
