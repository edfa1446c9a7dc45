#------------------------------------------------------------------------------
# pin_access_check.tcl
# Track count of every pin's access points
#------------------------------------------------------------------------------

namespace eval pin_access {

    # Kits: platform, row, pin layer and the tracks that count
    variable kits {
        sky130 {
            platform    sky130hs
            row_height  3.33
            pin_layer   li1
            track_layer met1
            offset      0.185
            pitch       0.37
            first       1
            last        7
            least       2
        }
    }

    variable orientations {N FS}

    # Slack on coordinates in um, well below the 0.005 um grid
    variable slack 0.0005

    proc fail {message} {
        return -code error -errorcode PIN_ACCESS "pin_access_check: $message"
    }

    proc kit {name} {
        variable kits
        if {![dict exists $kits $name]} {
            fail "unknown kit $name (known: [join [dict keys $kits] {, }])"
        }
        return [dict get $kits $name]
    }

    proc read_text {path} {
        if {[catch {open $path} channel]} {
            fail "cannot read $path"
        }
        set text [read $channel]
        close $channel
        return $text
    }

    proc number {value where} {
        if {![string is double -strict $value]} {
            fail "$where: \"$value\" is not a number"
        }
        return $value
    }

    #--------------------------------------------------------------------------
    # LEF
    #--------------------------------------------------------------------------

    # Cells of LEF files: cell -> {pins {PIN {use USE shapes {{LAYER x1 y1 x2 y2} ...}}}}
    proc read_lef {paths} {
        set cells [dict create]
        foreach path $paths {
            set cell        ""
            set pin         ""
            set layer       ""
            set found       0
            set line_number 0
            foreach line [split [read_text $path] \n] {
                incr line_number
                set where "$path:$line_number"
                set words [regexp -all -inline {\S+} [regsub {#.*} $line ""]]
                set first [lindex $words 0]
                if {$cell eq ""} {
                    if {$first eq "MACRO"} {
                        set cell [lindex $words 1]
                        if {[dict exists $cells $cell]} {fail "$where: $cell is defined twice"}
                        dict set cells $cell pins {}
                        incr found
                    }
                    continue
                }
                if {$pin eq ""} {
                    if {$first eq "PIN"} {
                        set pin    [lindex $words 1]
                        set layer  ""
                        set shapes {}
                        dict set cells $cell pins $pin {use SIGNAL shapes {}}
                    } elseif {$first eq "END" && [lindex $words 1] eq $cell} {
                        set cell ""
                    }
                    continue
                }
                switch -- $first {
                    USE     {dict set cells $cell pins $pin use [string trimright [lindex $words 1] ";"]}
                    LAYER   {set layer [lindex $words 1]}
                    RECT    {
                        set values [lrange $words 1 4]
                        foreach value $values {number $value $where}
                        if {[lindex $words 5] ne ";" || $layer eq ""} {
                            fail "$where: RECT is not read"
                        }
                        lassign $values x1 y1 x2 y2
                        lappend shapes [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
                    }
                    POLYGON {fail "$where: POLYGON pin shapes are not read"}
                    END     {
                        if {[lindex $words 1] eq $pin} {
                            dict set cells $cell pins $pin shapes $shapes
                            set pin ""
                        }
                    }
                }
            }
            if {$cell ne ""} {fail "$path: MACRO $cell has no END"}
            if {!$found} {fail "$path: no MACRO"}
        }
        return $cells
    }

    # Signal pins of a cell, sorted
    proc signal_pins {cells cell} {
        set result {}
        dict for {pin data} [dict get $cells $cell pins] {
            if {[dict get $data use] ni {POWER GROUND}} {lappend result $pin}
        }
        return [lsort $result]
    }

    #--------------------------------------------------------------------------
    # Access points
    #--------------------------------------------------------------------------

    # Access point file as a dict: platform, openroad, tracks, cells
    # ("cell orientation" -> pins) and points (list of point dicts)
    proc read_points {path} {
        variable orientations
        set text [read_text $path]
        set result      [dict create cells {} points {}]
        set ended       0
        set line_number 0
        foreach line [split $text \n] {
            incr line_number
            set where "$path:$line_number"
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} continue
            if {$ended} {fail "$where: line after the end line"}
            set fields [lrange $words 1 end]
            switch -- [lindex $words 0] {
                platform -
                openroad {
                    set key [lindex $words 0]
                    if {[llength $fields] != 1 || [dict exists $result $key]} {fail "$where: unparsed line"}
                    dict set result $key [lindex $fields 0]
                }
                tracks {
                    if {[llength $fields] != 3 || [dict exists $result tracks]} {fail "$where: unparsed line"}
                    lassign $fields layer offset pitch
                    dict set result tracks [list $layer [number $offset $where] [number $pitch $where]]
                }
                cell {
                    lassign $fields cell orient
                    set key [list $cell $orient]
                    if {[llength $fields] < 2 || $orient ni $orientations ||
                        [dict exists $result cells $key]} {
                        fail "$where: unparsed line"
                    }
                    dict set result cells $key [lsort [lrange $fields 2 end]]
                }
                point {
                    if {[llength $fields] != 8} {fail "$where: unparsed line"}
                    lassign $fields cell orient pin x y layer access track
                    set key [list $cell $orient]
                    if {![dict exists $result cells $key] || $pin ni [dict get $result cells $key]} {
                        fail "$where: $cell $orient has no pin $pin in a cell line above"
                    }
                    if {$track ne "none" && ![string is integer -strict $track]} {
                        fail "$where: track \"$track\" is neither a number nor none"
                    }
                    dict lappend result points [dict create cell $cell orient $orient pin $pin \
                        x [number $x $where] y [number $y $where] layer $layer \
                        access [split $access ,] track $track where $where]
                }
                end {
                    if {[llength $fields] != 2 || [lindex $fields 1] ne "points" ||
                        ![string is integer -strict [lindex $fields 0]]} {
                        fail "$where: unparsed line"
                    }
                    set count [llength [dict get $result points]]
                    if {[lindex $fields 0] != $count} {
                        fail "$where: the end line counts [lindex $fields 0] points, the file holds $count"
                    }
                    set ended 1
                }
                default {fail "$where: unparsed line"}
            }
        }
        if {![string length [string trim $text]]} {fail "$path is empty"}
        foreach key {platform tracks} {
            if {![dict exists $result $key]} {fail "$path has no $key line"}
        }
        if {![dict size [dict get $result cells]]} {fail "$path has no cell lines"}
        if {!$ended} {fail "$path has no end line"}
        return $result
    }

    #--------------------------------------------------------------------------
    # Judgement
    #--------------------------------------------------------------------------

    # Track of a y in the cell's frame, counted from the row's lower edge, or none
    proc track {setting orient y} {
        variable slack
        set row_y [expr {$orient eq "FS" ? [dict get $setting row_height] - $y : $y}]
        set index [expr {($row_y - [dict get $setting offset]) / [dict get $setting pitch]}]
        if {abs($index - round($index)) * [dict get $setting pitch] > $slack} {return none}
        return [expr {round($index)}]
    }

    proc on_shape {shapes layer x y} {
        variable slack
        foreach shape $shapes {
            lassign $shape shape_layer x1 y1 x2 y2
            if {$shape_layer eq $layer && $x >= $x1 - $slack && $x <= $x2 + $slack &&
                $y >= $y1 - $slack && $y <= $y2 + $slack} {
                return 1
            }
        }
        return 0
    }

    # Rows of cell, orientation, pin, point count, tracks and verdict
    proc judge {setting cells points} {
        variable orientations

        # Output against the kit
        if {[dict get $points platform] ne [dict get $setting platform]} {
            fail "the access points are of platform [dict get $points platform],\
                the kit's is [dict get $setting platform]"
        }
        lassign [dict get $points tracks] layer offset pitch
        if {$layer ne [dict get $setting track_layer] || abs($offset - [dict get $setting offset]) > 1e-6 ||
            abs($pitch - [dict get $setting pitch]) > 1e-6} {
            fail "the access points are on tracks $layer $offset $pitch, the kit's are\
                [dict get $setting track_layer] [dict get $setting offset] [dict get $setting pitch]"
        }

        # Cells and pins against the LEF
        dict for {key pins} [dict get $points cells] {
            lassign $key cell orient
            if {![dict exists $cells $cell]} {fail "$cell $orient is in no LEF file"}
            if {$pins ne [signal_pins $cells $cell]} {
                fail "$cell $orient has pins ($pins), its LEF has signal pins ([signal_pins $cells $cell])"
            }
        }
        foreach cell [lsort [dict keys $cells]] {
            set missing [lmap orient $orientations {
                if {[dict exists $points cells [list $cell $orient]]} continue
                set orient
            }]
            if {[llength $missing] == [llength $orientations]} {
                fail "$cell of the LEF has no lines in the access points"
            } elseif {[llength $missing]} {
                fail "$cell has no [join $missing { and }] lines in the access points"
            }
        }

        # Landings: points on the pin layer with a via up
        set landings [dict create]
        set counts   [dict create]
        foreach point [dict get $points points] {
            dict with point {}
            set key [list $cell $orient $pin]
            dict incr counts $key
            set shapes [dict get $cells $cell pins $pin shapes]
            if {[lsearch -exact -index 0 $shapes $layer] >= 0 && ![on_shape $shapes $layer $x $y]} {
                fail "$where: the point ($x, $y) lies on no $layer shape of $cell $pin"
            }
            set expected [track $setting $orient $y]
            if {$track ne $expected} {
                fail "$where: track $track is given, y = $y lies on track $expected"
            }
            if {$layer ne [dict get $setting pin_layer] || "up" ni $access || $track eq "none" ||
                $track < [dict get $setting first] || $track > [dict get $setting last]} {
                continue
            }
            dict lappend landings $key $track
        }

        set rows {}
        foreach cell [lsort [dict keys $cells]] {
            foreach orient $orientations {
                foreach pin [signal_pins $cells $cell] {
                    set key    [list $cell $orient $pin]
                    set tracks {}
                    set count  0
                    if {[dict exists $landings $key]} {
                        set tracks [lsort -integer -unique [dict get $landings $key]]
                    }
                    if {[dict exists $counts $key]} {
                        set count [dict get $counts $key]
                    }
                    set verdict [expr {[llength $tracks] >= [dict get $setting least] ? "pass" : "fail"}]
                    lappend rows [list $cell $orient $pin $count $tracks $verdict]
                }
            }
        }
        return $rows
    }

    # Failing rows as cell, orientation and pin
    proc failures {rows} {
        set result {}
        foreach row $rows {
            if {[lindex $row end] ne "pass"} {lappend result [join [lrange $row 0 2]]}
        }
        return $result
    }

    proc verdict {setting rows} {
        set failed [failures $rows]
        set total  [llength $rows]
        set least  [dict get $setting least]
        if {![llength $failed]} {
            return "PASS: $total of $total pins in N and FS have landings on $least or more tracks"
        }
        return "FAIL: [llength $failed] of $total pins have fewer than $least tracks: [join $failed {, }]"
    }

    #--------------------------------------------------------------------------
    # Report
    #--------------------------------------------------------------------------

    proc report {kit_name setting source points rows} {
        set version [expr {[dict exists $points openroad] ? [dict get $points openroad] : "unknown"}]
        set lines [list \
            "Pin access of every cell in N and FS rows, from OpenROAD pin_access" \
            "Written by scripts/pin_access_check.tcl from $source; do not edit" \
            "Kit $kit_name, platform [dict get $setting platform], OpenROAD $version" \
            "Pass: [dict get $setting pin_layer] points with a via up on at least [dict get $setting least]\
                distinct [dict get $setting track_layer] tracks of [dict get $setting first] to\
                [dict get $setting last]" \
            ""]
        set format "%-26s %-6s %-7s %6s  %-14s %s"
        lappend lines [format $format cell orient pin points tracks verdict]
        foreach row $rows {
            lassign $row cell orient pin count tracks verdict
            if {![llength $tracks]} {set tracks -}
            lappend lines [format $format $cell $orient $pin $count $tracks $verdict]
        }
        lappend lines "" [verdict $setting $rows]
        return "[join $lines \n]\n"
    }

    #--------------------------------------------------------------------------
    # Main
    #--------------------------------------------------------------------------

    proc usage {} {
        return "usage: tclsh scripts/pin_access_check.tcl -kit KIT -points FILE -out FILE LEF..."
    }

    proc main {arguments} {
        set options [dict create]
        while {[string match -* [lindex $arguments 0]]} {
            set arguments [lassign $arguments option]
            if {$option ni {-kit -points -out} || ![llength $arguments]} {
                puts stderr [usage]
                exit 2
            }
            set arguments [lassign $arguments value]
            dict set options $option $value
        }
        if {[dict size $options] != 3 || ![llength $arguments]} {
            puts stderr [usage]
            exit 2
        }

        set kit_name [dict get $options -kit]
        set source   [dict get $options -points]
        set output   [dict get $options -out]
        if {[catch {
            set setting [kit $kit_name]
            set cells   [read_lef $arguments]
            set points  [read_points $source]
            set rows    [judge $setting $cells $points]
            set text    [report $kit_name $setting $source $points $rows]
        } message]} {
            puts stderr $message
            exit 1
        }
        file mkdir [file dirname $output]
        set channel [open $output w]
        puts -nonewline $channel $text
        close $channel

        set failed [failures $rows]
        foreach row $rows {
            lassign $row cell orient pin count tracks verdict
            if {$verdict ne "pass"} {
                puts stderr "pin_access_check: $cell $orient $pin has landings on\
                    [llength $tracks] track[expr {[llength $tracks] == 1 ? "" : "s"}]\
                    ([expr {[llength $tracks] ? [join $tracks {, }] : "none"}])"
            }
        }
        puts "pin_access_check: wrote $output, [verdict $setting $rows]"
        exit [expr {[llength $failed] > 0}]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pin_access::main $argv
}
