#------------------------------------------------------------------------------
# tspc_hs__dffr_1.tcl
# Layout of the TSPC flip-flop with reset, drawn in Magic
#------------------------------------------------------------------------------

namespace import -force template::*

frame tspc_hs__dffr_1 23 {D CLK RESET_B VGND VNB VPB VPWR Q}

# Device rows as in tspc_hs__dff_1. The reset devices and the input NAND
# sit left of the flip-flop core, under a RESET_B strap along the top of the
# cell. The D gates of the NAND lie under that strap, so its PMOS are short
# rows too. The reset devices of y1 and x2 reach their nodes over two met1
# wires, at y 0.675 between the first two tracks and on the track at 2.775.
# No pin needs the tracks that they block.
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

# Reset devices: XMNR2 and XMPR1, then the reset inverter
rect ndiff 0.385 $nbottom 1.525 $ntop
rect pdiff 0.385 $pbottom 1.525 $pshort

# Input NAND, p-stage one and p-stage two, with n-stage one on the n-row
rect ndiff 1.795 $nbottom 5.01  $ntop
rect ndiff 5.96  $nbottom 7.67  $ntop
rect pdiff 1.795 $pbottom 8.12  $pshort

# n-stage two, then the output stage. The p-row breaks for the last clock
# column.
rect ndiff 7.94 $nbottom 9.16 $ntop
rect pdiff 8.425 $pbottom 9.16 $pfull
rect ndiff 9.43 $nbottom 10.52 $ntop
rect pdiff 9.43 $pbottom 10.52 $pshort

#------------------------------------------------------------------------------
# Gates
#------------------------------------------------------------------------------

# RESET_B: pin column at the left edge and the strap over the reset devices
# and the NAND
rect poly 0.13 1.19 0.28 3.225
rect poly 0.13 3.075 3.465 3.225

# XMNR2 takes rst from below; XMPR1 above it takes RESET_B from the strap
poly 0.75 0.23 1.19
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

# n-stage two: the clocked NMOS, which reaches the strap through the break
# in the p-row, and the x2 gate, clear of the strap
poly 8.275 0.23 3.225
poly 8.79 0.23 3.13
rect poly 8.685 1.73 8.715 3.13

# Output stage, two fingers. Its PMOS are held to 0.875 um to lighten y2.
poly 9.765 0.23 2.865
poly 10.185 0.23 2.865

# Clock strap over the p-row. The clocked pull-ups and the pull-ups of x2
# and y2 are 0.18 um long: at 0.15 um their leakage lifts a stored low
# within about 50 ns at ff and 125 C.
rect poly 3.79 3.075 8.35 3.225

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
listrip 8.065 -0.085 0.67
contacts ndiffc 8.065 $nlow
listrip 8.55 1.99 3.415
contacts pdiffc 8.55 $pall
listrip 9.555 -0.085 0.67
contacts ndiffc 9.555 $nlow
listrip 9.555 1.99 3.415
contacts pdiffc 9.555 $prow
listrip 10.395 -0.085 0.67
contacts ndiffc 10.395 $nlow
listrip 10.395 1.99 3.415
contacts pdiffc 10.395 $prow

#------------------------------------------------------------------------------
# Signals
#------------------------------------------------------------------------------

# RESET_B: pin at the left edge
rect poly 0.13 1.19 0.40 1.52
polycontact 0.18 1.27
li 0.10 1.27 0.43 1.44
pin RESET_B input 0.18 1.21 0.35 1.75

# rst: inverter output to the XMNR2 gate
listrip 1.40 0.34 2.66
contacts ndiffc 1.40 $nrow
contacts pdiffc 1.40 $prow
rect poly 0.615 1.19 0.885 1.52
polycontact 0.665 1.27
li 0.665 1.19 0.835 1.52
li 0.665 1.27 1.485 1.44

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

# x2: n-stage-one output, over the last clock column to the stage-two gate
listrip 7.545 0.34 2.66
contacts ndiffc 7.545 $nrow
contacts pdiffc 7.545 $prow
li 7.46 1.27 8.78 1.44
li 8.61 1.19 8.78 1.52
rect poly 8.56 1.19 8.865 1.52
polycontact 8.61 1.27

# y2: n-latch output to the output-stage gates, the second reached by a
# poly run under the Q strip
listrip 9.035 0.34 3.00
contacts ndiffc 9.035 $nrow
contacts pdiffc 9.035 $pall
li 8.95 1.27 9.72 1.44
li 9.55 1.19 9.72 1.52
rect poly 9.5 1.19 9.84 1.52
rect poly 9.84 1.22 10.185 1.37
polycontact 9.55 1.27

# Q
contacts ndiffc 9.975 $nrow
contacts pdiffc 9.975 $prow
pin Q output 9.89 0.34 10.06 2.66

# Reset pull-down of x2 and pull-up of y1, joined to their nodes over met1
listrip 0.51 0.34 1.01
contacts ndiffc 0.51 $nrow
listrip 0.51 1.99 2.94
contacts pdiffc 0.51 $prow
listrip 6.085 2.66 2.94
rect viali 0.425 0.59 0.595 0.76
rect viali 7.46 0.59 7.63 0.76
rect metal1 0.365 0.56 7.69 0.79
rect viali 0.425 2.69 0.595 2.86
rect viali 6.0 2.69 6.17 2.86
rect metal1 0.365 2.66 6.23 2.89
