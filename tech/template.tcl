#------------------------------------------------------------------------------
# template.tcl
# Row template and Magic layout writer
#------------------------------------------------------------------------------

namespace eval template {
    namespace export frame rect pin ndiff pdiff poly contacts polycontact li listrip

    # Row template, um (cell origin at lower left, W = cell width)
    variable height      3.33
    variable site        0.48

    # layer         GDS      x1        y1      x2        y2
    variable shapes {
        met1_vgnd   {68 20}  {0 0}     -0.245  {W 0}     0.245
        met1_vpwr   {68 20}  {0 0}     3.085   {W 0}     3.575
        li1_vgnd    {67 20}  {0 0}     -0.085  {W 0}     0.085
        li1_vpwr    {67 20}  {0 0}     3.245   {W 0}     3.415
        nwell       {64 20}  {0 -0.19} 1.66    {W 0.19}  3.52
        nsdm        {93 44}  {0 0}     -0.19   {W 0}     1.66
        psdm        {94 20}  {0 0}     1.66    {W 0}     3.52
        areaid_sc   {81 4}   {0 0}     0       {W 0}     3.33
    }

    # Device rows of tspc_hs cells, um
    variable ndiff_y     {0.36 1.00}
    variable pdiff_y     {2.00 3.00}
    variable gate_length 0.15

    # Nitride poly cut band over the poly contact row. Kit cells end their
    # own bands at the cell edge at various heights, so a full-width band
    # here merges with theirs instead of leaving a notch (npc.2).
    variable npc_y       {1.11 1.70}

    # Template shape as a box {x1 y1 x2 y2} for a cell of the given width
    proc box {name width} {
        variable shapes
        foreach {shape layer x1 y1 x2 y2} $shapes {
            if {$shape ne $name} continue
            set left  [expr {[lindex $x1 0] eq "W" ? $width : 0.0}]
            set right [expr {[lindex $x2 0] eq "W" ? $width : 0.0}]
            return [list [expr {$left + [lindex $x1 1]}] $y1 \
                         [expr {$right + [lindex $x2 1]}] $y2]
        }
        error "template has no shape $name"
    }

    proc layer {name} {
        variable shapes
        foreach {shape layer x1 y1 x2 y2} $shapes {
            if {$shape eq $name} {return $layer}
        }
        error "template has no shape $name"
    }

    proc names {} {
        variable shapes
        set result {}
        foreach {shape layer x1 y1 x2 y2} $shapes {lappend result $shape}
        return $result
    }

    # GDS of the kit library whose rows the template abuts
    proc kit_gds {kit} {
        switch -- $kit {
            sky130hs {
                set path [file join $::env(FLOW_HOME) platforms sky130hs gds \
                              sky130_fd_sc_hs.gds]
            }
            default {
                error "template: no GDS known for kit $kit"
            }
        }
        if {![file exists $path]} {
            error "template: GDS of kit $kit not found at $path"
        }
        return $path
    }

    #--------------------------------------------------------------------------
    # Layout store and .mag writer (Magic internal unit 5 nm)
    #--------------------------------------------------------------------------

    # Types that share a plane, highest priority first. A type loses the area
    # of every higher type on a shared plane, as Magic's paint rules would do.
    variable priority {polycont ndiffc pdiffc viali scnmos scpmos poly ndiff pdiff locali metal1 nwell pwell}
    variable planes {
        nwell    {well}
        pwell    {well}
        ndiff    {active}
        pdiff    {active}
        poly     {active}
        scnmos   {active}
        scpmos   {active}
        ndiffc   {active local}
        pdiffc   {active local}
        polycont {active local}
        locali   {local}
        viali    {local metal1}
        metal1   {metal1}
    }

    variable cell    ""
    variable drawn   {}
    variable labels  {}
    variable props   {}
    variable order   {}

    proc unit {um} {
        return [expr {round($um * 200.0)}]
    }

    proc rect {type x1 y1 x2 y2} {
        variable drawn
        variable planes
        if {![dict exists $planes $type]} {
            error "template: unknown layer $type"
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "template: empty $type rectangle $x1 $y1 $x2 $y2"
        }
        dict lappend drawn $type [list [unit $x1] [unit $y1] [unit $x2] [unit $y2]]
    }

    # New cell of the given number of sites, with rails, wells and implants
    proc frame {name sites ports} {
        variable cell
        variable drawn
        variable labels
        variable props
        variable order
        variable height
        variable site
        set cell   $name
        set drawn  {}
        set labels {}
        set props  {}
        set order  $ports
        set width [expr {$sites * $site}]

        foreach {shape type} {met1_vgnd metal1 met1_vpwr metal1 li1_vgnd locali li1_vpwr locali nwell nwell} {
            rect $type {*}[box $shape $width]
        }
        rect pwell 0 0 $width [lindex [box nsdm $width] 3]

        # mcon rows on the rails, one a site
        for {set index 0} {$index < $sites} {incr index} {
            set x [expr {($index + 0.5) * $site}]
            rect viali [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
            rect viali [expr {$x - 0.085}] [expr {$height - 0.085}] \
                [expr {$x + 0.085}] [expr {$height + 0.085}]
        }

        # Implants cover the whole width so that neighbours abut cleanly
        foreach {shape hint} {nsdm MASKHINTS_NSDM psdm MASKHINTS_PSDM} {
            set coordinates {}
            foreach value [box $shape $width] {lappend coordinates [unit $value]}
            lappend props $hint $coordinates
        }
        variable npc_y
        lappend props MASKHINTS_NPC [list 0 [unit [lindex $npc_y 0]] [unit $width] [unit [lindex $npc_y 1]]]
        lappend props FIXED_BBOX [list 0 0 [unit $width] [unit $height]]
        lappend props LEFclass CORE LEFsite unit LEFsymmetry {X Y}
        lappend props generator [list cells/$name/$name.tcl with tech/template.tcl]

        label VGND metal1 0 -0.245 $width 0.245 {ground bidirectional}
        label VPWR metal1 0 3.085 $width 3.575 {power bidirectional}
        label VNB  pwell  0 0 $width 0.245 {ground bidirectional}
        label VPB  nwell  0 3.085 $width $height {power bidirectional}
        return $width
    }

    proc label {name type x1 y1 x2 y2 use} {
        variable labels
        lappend labels [list $name $type [unit $x1] [unit $y1] [unit $x2] [unit $y2] $use]
    }

    # Signal pin: an li1 rectangle with its label
    proc pin {name direction x1 y1 x2 y2} {
        rect locali $x1 $y1 $x2 $y2
        label $name locali $x1 $y1 $x2 $y2 [list signal $direction]
    }

    #--------------------------------------------------------------------------
    # Rectangle arithmetic
    #--------------------------------------------------------------------------

    proc overlap {a b} {
        lassign $a ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2
        set x1 [expr {max($ax1, $bx1)}]
        set y1 [expr {max($ay1, $by1)}]
        set x2 [expr {min($ax2, $bx2)}]
        set y2 [expr {min($ay2, $by2)}]
        if {$x1 < $x2 && $y1 < $y2} {return [list $x1 $y1 $x2 $y2]}
        return {}
    }

    # Pieces of rectangle a outside rectangle b
    proc minus {a b} {
        set common [overlap $a $b]
        if {$common eq ""} {return [list $a]}
        lassign $a ax1 ay1 ax2 ay2
        lassign $common cx1 cy1 cx2 cy2
        set pieces {}
        if {$ay1 < $cy1} {lappend pieces [list $ax1 $ay1 $ax2 $cy1]}
        if {$cy2 < $ay2} {lappend pieces [list $ax1 $cy2 $ax2 $ay2]}
        if {$ax1 < $cx1} {lappend pieces [list $ax1 $cy1 $cx1 $cy2]}
        if {$cx2 < $ax2} {lappend pieces [list $cx2 $cy1 $ax2 $cy2]}
        return $pieces
    }

    proc entries {table key} {
        if {[dict exists $table $key]} {return [dict get $table $key]}
        return {}
    }

    proc subtract {rects cutters} {
        foreach cutter $cutters {
            set result {}
            foreach piece $rects {lappend result {*}[minus $piece $cutter]}
            set rects $result
        }
        return $rects
    }

    # Final tiles of every type: channels where poly crosses diffusion, and
    # each type clipped by the higher types on its planes
    proc resolve {} {
        variable drawn
        variable priority
        variable planes
        set shapes $drawn
        foreach {device diffusion} {scnmos ndiff scpmos pdiff} {
            set channels {}
            foreach gate [entries $shapes poly] {
                foreach area [entries $shapes $diffusion] {
                    set common [overlap $gate $area]
                    if {$common ne ""} {lappend channels $common}
                }
            }
            if {[llength $channels]} {dict lappend shapes $device {*}$channels}
        }

        set tiles {}
        set higher {}
        foreach type $priority {
            set rects [entries $shapes $type]
            foreach {other otherplanes} $higher {
                set shared 0
                foreach plane [dict get $planes $type] {
                    if {$plane in $otherplanes} {set shared 1}
                }
                if {$shared} {set rects [subtract $rects [entries $shapes $other]]}
            }
            if {[llength $rects]} {dict set tiles $type [lsort -unique $rects]}
            lappend higher $type [dict get $planes $type]
        }
        return $tiles
    }

    # Write the cell as a Magic layout
    proc save {path} {
        variable cell
        variable order
        variable labels
        variable props
        variable priority
        if {$cell eq ""} {error "template: no cell drawn"}
        set tiles [resolve]
        set lines [list magic "tech sky130A" "magscale 1 2" "timestamp 0"]
        foreach type [lreverse $priority] {
            if {![dict exists $tiles $type]} continue
            lappend lines "<< $type >>"
            foreach tile [lsort -integer -index 1 [lsort -integer -index 0 [dict get $tiles $type]]] {
                lappend lines "rect [join $tile]"
            }
        }
        lappend lines "<< labels >>"
        foreach entry $labels {
            lassign $entry name type x1 y1 x2 y2 use
            set index [lsearch -exact $order $name]
            if {$index < 0} {error "template: port $name is not in the port order of $cell"}
            lappend lines "flabel $type s $x1 $y1 $x2 $y2 0 FreeSans 80 0 0 0 $name"
            lappend lines "port [incr index] nsew [join $use]"
        }
        foreach port $order {
            if {[lsearch -exact -index 0 $labels $port] < 0} {
                error "template: port $port of $cell has no label"
            }
        }
        lappend lines "<< properties >>"
        foreach {key value} $props {
            lappend lines "string $key [join $value]"
        }
        lappend lines "<< end >>"
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
    }

    proc ndiff {x1 x2} {
        variable ndiff_y
        rect ndiff $x1 [lindex $ndiff_y 0] $x2 [lindex $ndiff_y 1]
    }

    proc pdiff {x1 x2} {
        variable pdiff_y
        rect pdiff $x1 [lindex $pdiff_y 0] $x2 [lindex $pdiff_y 1]
    }

    # Vertical poly line centred on x
    proc poly {x y1 y2} {
        variable gate_length
        set half [expr {$gate_length / 2.0}]
        rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }

    # Diffusion contacts of one column, bottoms at the given y
    proc contacts {type x bottoms} {
        foreach y $bottoms {
            rect $type [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
        }
    }

    # Poly contact with its lower left corner at x y
    proc polycontact {x y} {
        rect polycont $x $y [expr {$x + 0.17}] [expr {$y + 0.17}]
    }

    proc li {x1 y1 x2 y2} {
        rect locali $x1 $y1 $x2 $y2
    }

    # Vertical li1 strip over a contact column
    proc listrip {x y1 y2} {
        rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    }
}
