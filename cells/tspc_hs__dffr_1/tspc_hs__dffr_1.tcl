#------------------------------------------------------------------------------
# tspc_hs__dffr_1.tcl
# Layout of the TSPC flip-flop with reset, drawn in Magic
#------------------------------------------------------------------------------

namespace import -force template::*

frame tspc_hs__dffr_1 23 {D CLK RESET_B VGND VNB VPB VPWR Q}

# Device rows as in tspc_hs__dff_1. The pull-up of y1, the reset inverter
# and the input NAND sit left of the flip-flop core, under a RESET_B strap
# along the top of the cell. The D gates of the NAND lie under that strap,
# so its PMOS are short rows too. The pull-down of x2 shares the x2
# diffusion inside the core, and n-stage two and the output stage sit 0.37
# right of their dff_1 places to make room for it. The pull-up of y1
# reaches y1 over a met1 wire on the track at 2.405, and rst reaches the
# pull-down of x2 over a met1 wire on the track at 0.555. No pin needs the
# tracks that they block.
set nbottom 0.36
set ntop    1.08
set pbottom 1.86
set pshort  2.735
set pfull   3.00
set nrow  {0.42 0.76}
set nlow  {0.42}
set prow  {2.07 2.41}
set pall  {2.07 2.41 2.75}

#------------------------------------------------------------------------------
# Diffusion
#------------------------------------------------------------------------------

# Reset inverter, with XMPR1 left of it on the p-row
rect ndiff 0.835 $nbottom 1.525 $ntop
rect pdiff 0.385 $pbottom 1.525 $pshort

# Input NAND, p-stage one and p-stage two, with n-stage one on the n-row.
# XMNR2 is 0.42 wide, on a narrow strip of diffusion between x2 and the
# ground contact of n-stage two.
rect ndiff 1.795 $nbottom 5.01  $ntop
rect ndiff 5.96  $nbottom 7.67  $ntop
rect ndiff 7.67  $nbottom 8.31  0.78
rect pdiff 1.795 $pbottom 8.12  $pshort

# n-stage two, then the output stage. The p-row breaks for the last clock
# column.
rect ndiff 8.31 $nbottom 9.53 $ntop
rect pdiff 8.795 $pbottom 9.53 $pfull
rect ndiff 9.80 $nbottom 10.89 $ntop
rect pdiff 9.80 $pbottom 10.89 $pshort

#------------------------------------------------------------------------------
# Gates
#------------------------------------------------------------------------------

# RESET_B: pin column at the left edge and the strap over the reset devices
# and the NAND
rect poly 0.13 1.19 0.28 3.225
rect poly 0.13 3.075 3.465 3.225

# XMPR1 takes RESET_B from the strap
rect poly 0.66 1.73 0.84 3.225

# Reset inverter
poly 1.19 0.23 3.225

# Input NAND: RESET_B on the outer fingers, D on the inner ones, which end
# below the strap
poly 2.13 0.23 3.225
poly 2.55 0.23 2.865
poly 2.97 0.23 2.865
poly 3.39 0.23 3.225

# p-stage one: clocked PMOS C1 and C2 and the din gates of both fingers,
# which cross the n-row as XMN1 and XMN1B
rect poly 3.79 1.73 3.97 3.225
poly 4.255 0.23 2.865
poly 4.675 0.23 2.865
rect poly 4.96 1.73 5.14 3.225

# p-stage two: clocked PMOS C4 and C3 and the x1 gates of both fingers, the
# second over XMN3. C3 crosses the n-row as XMN6 of n-stage one.
rect poly 5.41 1.73 5.59 3.225
poly 5.875 1.19 2.865
poly 6.295 0.23 2.865
poly 6.715 0.23 3.225
rect poly 6.61 1.73 6.64 3.225

# n-stage one: y1 gate over XMP5 and XMN5, and XMP5B beyond the x2 strip
poly 7.335 0.23 2.865
rect poly 7.23 1.73 7.26 2.865
rect poly 7.68 1.22 7.86 2.865

# XMNR2, with its rst contact in the contact row clear of XMP5B
poly 8.16 0.23 1.19
rect poly 8.07 1.19 8.34 1.52
polycontact 8.12 1.27

# n-stage two: the clocked NMOS, which reaches the strap through the break
# in the p-row, and the x2 gate, clear of the strap
poly 8.645 0.23 3.225
poly 9.16 0.23 3.13
rect poly 9.055 1.73 9.085 3.13

# Output stage, two fingers. Its PMOS are held to 0.875 um to lighten y2.
poly 10.135 0.23 2.865
poly 10.555 0.23 2.865

# Clock strap over the p-row. The clocked pull-ups and the pull-ups of x2
# and y2 are 0.18 um long: at 0.15 um their leakage lifts a stored low
# within about 50 ns at ff and 125 C.
rect poly 3.79 3.075 8.72 3.225

#------------------------------------------------------------------------------
# Supply contacts
#------------------------------------------------------------------------------

listrip 0.98 -0.085 0.67
contacts ndiffc 0.98 $nlow
listrip 0.98 1.99 3.415
contacts pdiffc 0.98 $prow
listrip 1.92 -0.085 0.67
contacts ndiffc 1.92 $nlow
listrip 1.92 1.99 3.415
contacts pdiffc 1.92 $prow
listrip 2.76 2.33 3.415
contacts pdiffc 2.76 {2.41}
listrip 3.6 -0.085 0.67
contacts ndiffc 3.6 $nlow
listrip 3.6 1.99 3.415
contacts pdiffc 3.6 $prow
listrip 4.885 -0.085 0.67
contacts ndiffc 4.885 $nlow
listrip 5.275 1.99 3.415
contacts pdiffc 5.275 $prow
listrip 6.505 -0.085 0.67
contacts ndiffc 6.505 $nlow
listrip 6.925 1.99 3.415
contacts pdiffc 6.925 $prow
listrip 7.995 1.99 3.415
contacts pdiffc 7.995 $prow
listrip 8.435 -0.085 0.67
contacts ndiffc 8.435 $nlow
listrip 8.92 1.99 3.415
contacts pdiffc 8.92 $pall
listrip 9.925 -0.085 0.67
contacts ndiffc 9.925 $nlow
listrip 9.925 1.99 3.415
contacts pdiffc 9.925 $prow
listrip 10.765 -0.085 0.67
contacts ndiffc 10.765 $nlow
listrip 10.765 1.99 3.415
contacts pdiffc 10.765 $prow

#------------------------------------------------------------------------------
# Signals
#------------------------------------------------------------------------------

# RESET_B: pin at the left edge
rect poly 0.13 1.19 0.40 1.52
polycontact 0.18 1.27
li 0.10 1.27 0.43 1.44
pin RESET_B input 0.18 1.21 0.35 1.75

# rst: inverter output, over met1 to the XMNR2 gate in the core
listrip 1.40 0.34 2.66
contacts ndiffc 1.40 {0.76}
contacts pdiffc 1.40 $prow
rect viali 1.315 0.415 1.485 0.585
rect metal1 1.255 0.385 8.32 0.615
rect metal1 8.09 0.385 8.32 1.71
li 8.12 1.19 8.29 1.70
rect viali 8.12 1.48 8.29 1.65

# D: pin between the din columns of the NAND, on a poly bridge over both
# D gates
rect poly 2.475 1.405 3.045 1.675
polycontact 2.675 1.455
li 2.595 1.44 2.925 1.705
pin D input 2.675 1.44 2.845 2.16

# din: NAND output, along the bottom of the poly contact row to the
# stage-one gates, the second reached by a poly run under the x1 strip
listrip 2.34 1.10 2.66
contacts pdiffc 2.34 $prow
listrip 2.76 0.34 1.27
contacts ndiffc 2.76 $nrow
listrip 3.18 1.10 2.66
contacts pdiffc 3.18 $prow
li 2.255 1.10 4.145 1.27
li 3.815 1.27 4.145 1.44
rect poly 3.845 1.19 4.33 1.52
rect poly 4.33 1.22 4.675 1.37
polycontact 3.895 1.27
# x1: p-stage-one output to the stage-two gates, the second reached by a
# poly run under the y1 strip
listrip 4.465 0.34 2.66
contacts ndiffc 4.465 $nrow
contacts pdiffc 4.465 $prow
li 4.38 1.27 5.795 1.44
li 5.625 1.19 5.795 1.52
rect poly 5.575 1.19 5.95 1.52
rect poly 5.95 1.22 6.295 1.37
polycontact 5.625 1.27

# y1: p-latch output, along the top of the n-row to the n-stage-one gate,
# then a poly run under the x2 strip to XMP5B
listrip 6.085 0.34 2.66
contacts ndiffc 6.085 $nrow
contacts pdiffc 6.085 $prow
li 6 0.84 7.29 1.01
li 7.12 0.84 7.29 1.52
rect poly 7.07 1.19 7.41 1.52
rect poly 7.41 1.22 7.86 1.37
polycontact 7.12 1.27

# CLK: pin on the clock column that crosses both rows
rect poly 6.58 1.19 6.86 1.52
polycontact 6.63 1.27
li 6.55 1.27 6.88 1.44
pin CLK input 6.63 1.21 6.8 1.75

# x2: n-stage-one output, along the top of the n-row under the rst contact
# and over the last clock column to the stage-two gate
listrip 7.545 0.34 2.66
contacts ndiffc 7.545 $nrow
contacts pdiffc 7.545 $prow
li 7.46 0.84 9.15 1.01
li 8.98 0.84 9.15 1.52
rect poly 8.93 1.19 9.235 1.52
polycontact 8.98 1.27

# y2: n-latch output to the output-stage gates, the second reached by a
# poly run under the Q strip
listrip 9.405 0.34 3.00
contacts ndiffc 9.405 $nrow
contacts pdiffc 9.405 $pall
li 9.32 1.27 10.09 1.44
li 9.92 1.19 10.09 1.52
rect poly 9.87 1.19 10.21 1.52
rect poly 10.21 1.22 10.555 1.37
polycontact 9.92 1.27

# Q
contacts ndiffc 10.345 $nrow
contacts pdiffc 10.345 $prow
pin Q output 10.26 0.34 10.43 2.66

# Reset pull-up of y1, joined to y1 over met1. The wire is of least width
# and keeps a track clear of the VPWR rail, to load y1 little.
listrip 0.51 1.99 2.66
contacts pdiffc 0.51 $prow
li 0.20 2.32 0.595 2.49
li 6.0 2.32 6.40 2.49
rect viali 0.23 2.32 0.40 2.49
rect viali 6.20 2.32 6.37 2.49
rect metal1 0.17 2.29 0.46 2.52
rect metal1 6.14 2.29 6.43 2.52
rect metal1 0.17 2.335 6.43 2.475
