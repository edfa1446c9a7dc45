#------------------------------------------------------------------------------
# gds.tcl
# Minimal GDSII stream reader
#------------------------------------------------------------------------------

namespace eval gds {

    # Record types used here, by decimal code; other types up to the
    # highest are checked for sequence and skipped
    variable names
    array set names {
         0 HEADER    1 BGNLIB    2 LIBNAME   3 UNITS     4 ENDLIB
         5 BGNSTR    6 STRNAME   7 ENDSTR    8 BOUNDARY  9 PATH
        10 SREF     11 AREF     12 TEXT     13 LAYER    14 DATATYPE
        16 XY       17 ENDEL    21 NODE     45 BOX      46 BOXTYPE
    }

    # Highest record type of the GDSII stream format (LIBSECUR)
    variable last_type 59

    # Bounding boxes {x1 y1 x2 y2} in um of the BOUNDARY and BOX elements
    # on one layer and datatype of structure cell (no flattening)
    proc boxes {file cell layer datatype} {
        variable names
        variable last_type

        # Whole file
        if {[catch {open $file rb} channel]} {
            error "gds: cannot read $file: $channel"
        }
        set data [read $channel]
        close $channel
        set size [string length $data]

        # Stream header
        binary scan $data Sucu length code
        if {$size < 6 || $length != 6 || $code != 0} {
            error "gds: $file is not a GDSII stream"
        }

        # Record walk
        set state    start
        set offset   0
        set scale    {}
        set found    0
        set inside   0
        set boxes    {}
        while {$state ne "end"} {
            if {$offset + 4 > $size} {
                error "gds: $file is truncated at byte $size, before ENDLIB"
            }
            binary scan $data @${offset}Sucu length code
            if {$length < 4 || $length % 2} {
                error "gds: $file has a bad record length $length\
                       at byte $offset"
            }
            if {$offset + $length > $size} {
                error "gds: $file is truncated at byte $size, before ENDLIB"
            }
            if {$code > $last_type} {
                error "gds: $file has an unknown record type $code\
                       at byte $offset"
            }
            set body   [expr {$offset + 4}]
            set type   OTHER
            if {[info exists names($code)]} {set type $names($code)}
            set offset [expr {$offset + $length}]

            # Sequence check
            switch -- $state/$type {
                start/HEADER          {set state header}
                header/BGNLIB         {set state library}
                library/UNITS {
                    binary scan $data @[expr {$body + 8}]Wu meters
                    set scale [expr {[real $meters] * 1e6}]
                }
                library/LIBNAME -
                library/OTHER         {}
                library/BGNSTR        {set state name}
                library/ENDLIB        {set state end}
                name/STRNAME {
                    set text [string range $data $body [expr {$offset - 1}]]
                    set inside [expr {[string trimright $text \0] eq $cell}]
                    if {$inside} {set found 1}
                    set state structure
                }
                structure/OTHER       {}
                structure/ENDSTR      {set state library}
                structure/BOUNDARY -
                structure/BOX {
                    set state element
                    set keep $inside
                    set shape_layer {}
                    set shape_type  {}
                    set points      {}
                }
                structure/PATH -
                structure/SREF -
                structure/AREF -
                structure/TEXT -
                structure/NODE {
                    set state element
                    set keep 0
                }
                element/LAYER {
                    if {$keep} {binary scan $data @${body}S shape_layer}
                }
                element/DATATYPE -
                element/BOXTYPE {
                    if {$keep} {binary scan $data @${body}S shape_type}
                }
                element/XY {
                    if {$keep} {
                        set count [expr {($length - 4) / 4}]
                        binary scan $data @${body}I$count points
                    }
                }
                element/OTHER         {}
                element/ENDEL {
                    set state structure
                    if {$keep && $shape_layer == $layer
                            && $shape_type == $datatype} {
                        lappend boxes [bounds $points]
                    }
                }
                default {
                    error "gds: $file has record $type (type $code)\
                           out of sequence at byte [expr {$body - 4}]"
                }
            }
        }

        # Results
        if {$scale eq ""} {
            error "gds: $file has no UNITS record"
        }
        if {!$found} {
            error "gds: $file has no structure $cell"
        }
        set result {}
        foreach box $boxes {
            set scaled {}
            foreach value $box {lappend scaled [expr {$value * $scale}]}
            lappend result $scaled
        }
        return $result
    }

    # Bounding box of a flat list of x y points, database units
    proc bounds {points} {
        if {[llength $points] < 2} {
            error "gds: element without coordinates"
        }
        set xs {}
        set ys {}
        foreach {x y} $points {
            lappend xs $x
            lappend ys $y
        }
        return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                     [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    }

    # GDSII 8-byte real: sign bit, excess-64 base-16 exponent, 56-bit fraction
    proc real {bits} {
        set sign     [expr {$bits >> 63 ? -1.0 : 1.0}]
        set exponent [expr {($bits >> 56) & 0x7F}]
        set fraction [expr {$bits & 0xFFFFFFFFFFFFFF}]
        return [expr {$sign * $fraction / 2.0**56 * 16.0**($exponent - 64)}]
    }
}
