#------------------------------------------------------------------------------
# dff.tcl
# Shared drawing of the TSPC flip-flops
#------------------------------------------------------------------------------

namespace eval dff {
    namespace import ::template::*

    # Device rows: n-row 0.36 to 1.08, p-row from 1.86. The poly contacts sit
    # between them at 1.27. The clock strap runs along the top of the cell from
    # the first clock column to the last. PMOS under it end at 2.735, so that
    # the poly of their data gates ends 0.21 below the strap. The input inverter
    # and the pull-up of y2 lie outside it and take the full row to 3.00.
    # The tall n-stage two and the output stage beside it use a taller n-row,
    # to 1.265, with their poly contacts raised to 1.455, 0.235 below the p-row.
    variable nbottom 0.36
    variable ntop    1.08
    variable ntall   1.265
    variable craise  1.455
    variable pbottom 1.86
    variable pshort  2.735
    variable pfull   3.00
    variable nrow    {0.42 0.76}
    variable nlow    {0.42}
    variable nlong   {0.42 0.76}
    variable prow    {2.07 2.41}
    variable pall    {2.07 2.41 2.75}

    #--------------------------------------------------------------------------
    # Front: input inverter, p-latch and n-stage one
    #--------------------------------------------------------------------------

    proc front {} {
        foreach name {nbottom ntop pbottom pshort pfull nrow nlow prow pall} {
            variable $name
        }

        # p-row of the input inverter, the p-latch and the pull-ups of x2. The
        # step from the full inverter row keeps 0.25 of full diffusion beside
        # its gate and sits 0.075 clear of the first clock column.
        rect pdiff 0.14  $pbottom 1.22  $pfull
        rect pdiff 1.22  $pbottom 5.625 $pshort

        # n-row: input inverter and stage-one pull-downs, then p-stage-two
        # pull-down with n-stage one
        rect ndiff 0.14  $nbottom 2.515 $ntop
        rect ndiff 3.465 $nbottom 5.175 $ntop

        # Input inverter, two fingers
        poly 0.475 0.23 3.13
        poly 0.895 0.23 3.13

        # p-stage one: clocked PMOS C1 and C2 and the din gates of both fingers,
        # which cross the n-row as XMN1 and XMN1B
        rect poly 1.295 1.73 1.475 3.225
        poly 1.76 0.23 2.865
        poly 2.18 0.23 2.865
        rect poly 2.465 1.73 2.645 3.225

        # p-stage two: clocked PMOS C4 and C3 and the x1 gates of both fingers,
        # the second over XMN3. C3 crosses the n-row as XMN6 of n-stage one.
        rect poly 2.915 1.73 3.095 3.225
        poly 3.38 1.19 2.865
        poly 3.80 0.23 2.865
        poly 4.22 0.23 3.225
        rect poly 4.115 1.73 4.145 3.225

        # n-stage one: y1 gate over XMP5 and XMN5, and XMP5B beyond the x2 strip
        poly 4.84 0.23 2.865
        rect poly 4.735 1.73 4.765 2.865
        rect poly 5.185 1.22 5.365 2.865

        # Clock strap over the p-row. The clocked pull-ups and the pull-ups of
        # x2 and y2 are 0.18 um long: at 0.15 um their leakage lifts a stored
        # low within about 50 ns at ff and 125 C.
        rect poly 1.295 3.075 5.855 3.225

        # Supply contacts
        listrip 0.265 -0.085 0.67
        contacts ndiffc 0.265 $nlow
        listrip 0.265 1.99 3.415
        contacts pdiffc 0.265 $pall
        listrip 1.105 -0.085 0.67
        contacts ndiffc 1.105 $nlow
        listrip 1.105 1.99 3.415
        contacts pdiffc 1.105 $prow
        listrip 2.39 -0.085 0.67
        contacts ndiffc 2.39 $nlow
        listrip 2.78 1.99 3.415
        contacts pdiffc 2.78 $prow
        listrip 4.01 -0.085 0.67
        contacts ndiffc 4.01 $nlow
        listrip 4.43 1.99 3.415
        contacts pdiffc 4.43 $prow
        listrip 5.50 1.99 3.415
        contacts pdiffc 5.50 $prow

        # D: pin left of the first gate, poly run under the din strip to the
        # second
        rect poly 0.13 1.19 0.55 1.52
        rect poly 0.55 1.22 0.895 1.37
        polycontact 0.18 1.27
        li 0.10 1.27 0.43 1.44
        pin D input 0.18 1.21 0.35 1.75

        # din: inverter output, through the contact row to the stage-one gates,
        # the second reached by a poly run under the x1 strip
        listrip 0.685 0.34 3.00
        contacts ndiffc 0.685 $nrow
        contacts pdiffc 0.685 $pall
        li 0.60 1.27 1.65 1.44
        rect poly 1.35 1.19 1.835 1.52
        rect poly 1.835 1.22 2.18 1.37
        polycontact 1.40 1.27

        # x1: p-stage-one output to the stage-two gates, the second reached by
        # a poly run under the y1 strip
        listrip 1.97 0.34 2.66
        contacts ndiffc 1.97 $nrow
        contacts pdiffc 1.97 $prow
        li 1.885 1.27 3.30 1.44
        li 3.13 1.19 3.30 1.52
        rect poly 3.08 1.19 3.455 1.52
        rect poly 3.455 1.22 3.80 1.37
        polycontact 3.13 1.27

        # y1: p-latch output, along the top of the n-row to the n-stage-one
        # gate, then a poly run under the x2 strip to XMP5B
        listrip 3.59 0.34 2.66
        contacts ndiffc 3.59 $nrow
        contacts pdiffc 3.59 $prow
        li 3.505 0.84 4.795 1.01
        li 4.625 0.84 4.795 1.52
        rect poly 4.575 1.19 4.915 1.52
        rect poly 4.915 1.22 5.365 1.37
        polycontact 4.625 1.27

        # CLK: pin on the clock column that crosses both rows
        rect poly 4.085 1.19 4.365 1.52
        polycontact 4.135 1.27
        li 4.055 1.27 4.385 1.44
        pin CLK input 4.135 1.21 4.305 1.75

        # x2: n-stage-one output
        listrip 5.05 0.34 2.66
        contacts ndiffc 5.05 $nrow
        contacts pdiffc 5.05 $prow
    }

    #--------------------------------------------------------------------------
    # Tall n-stage two
    #--------------------------------------------------------------------------

    proc tall_stage_two {} {
        foreach name {nbottom ntall craise pbottom pfull nrow nlong pall} {
            variable $name
        }

        # The p-row breaks for the last clock column
        rect ndiff 5.445 $nbottom 6.665 $ntall
        rect pdiff 5.93  $pbottom 6.665 $pfull

        # The clocked NMOS reaches the strap through the break in the p-row,
        # and the x2 gate stays clear of the strap. The second pull-up of y2
        # is p-only, fed by a poly run under the y2 strip, and shares the first
        # supply column of the output stage.
        poly 5.78 0.23 3.225
        poly 6.295 0.23 3.13
        rect poly 6.19 1.705 6.22 3.13
        rect poly 6.37 1.375 6.675 1.525
        rect poly 6.675 1.375 6.855 3.13

        # Supply contacts
        listrip 5.57 -0.085 1.01
        contacts ndiffc 5.57 $nlong
        listrip 6.055 1.99 3.415
        contacts pdiffc 6.055 $pall

        # x2 over the last clock column to the stage-two gate
        li 4.965 $craise 6.285 [expr {$craise + 0.17}]
        li 6.115 1.375 6.285 1.705
        rect poly 6.065 1.375 6.37 1.705
        polycontact 6.115 $craise

        # y2: n-latch output
        listrip 6.54 0.34 3.00
        contacts ndiffc 6.54 $nrow
        contacts pdiffc 6.54 $pall
    }

    #--------------------------------------------------------------------------
    # Tall output stage
    #--------------------------------------------------------------------------

    # Supply and Q columns alternate on a 0.42 pitch from 7.12, so the stage
    # takes an odd number of fingers and ends on a Q column
    proc tall_output {fingers} {
        foreach name {nbottom ntall craise pbottom pfull nrow nlong pall} {
            variable $name
        }
        if {![string is integer -strict $fingers] || $fingers < 1 || $fingers % 2 == 0} {
            error "dff: tall output stage of $fingers fingers, not an odd count"
        }
        set pitch 0.42
        set last  [expr {7.12 + $fingers * $pitch}]

        rect ndiff 6.995 $nbottom [expr {$last + 0.125}] $ntall
        rect pdiff 6.665 $pbottom [expr {$last + 0.125}] $pfull
        for {set index 0} {$index < $fingers} {incr index} {
            poly [expr {7.33 + $index * $pitch}] 0.23 3.13
        }

        # Supply contacts
        for {set index 0} {$index <= $fingers} {incr index 2} {
            set x [expr {7.12 + $index * $pitch}]
            listrip $x -0.085 1.01
            contacts ndiffc $x $nlong
            listrip $x 1.99 3.415
            contacts pdiffc $x $pall
        }

        # y2 to the gates, the others reached by a poly run under the Q strips
        li 6.455 $craise 7.285 [expr {$craise + 0.17}]
        li 7.115 1.375 7.285 1.705
        rect poly 7.065 1.375 7.405 1.705
        rect poly 7.405 1.375 [expr {$last - 0.21}] 1.525
        polycontact 7.115 $craise

        # Q: pin on the first column, joined to the others across the supply
        # columns between them
        for {set index 1} {$index <= $fingers} {incr index 2} {
            set x [expr {7.12 + $index * $pitch}]
            contacts ndiffc $x $nrow
            contacts pdiffc $x $pall
            if {$index > 1} {listrip $x 0.34 3.00}
        }
        li 7.625 $craise [expr {$last - 0.085}] [expr {$craise + 0.17}]
        pin Q output 7.455 0.34 7.625 3.00
    }
}
