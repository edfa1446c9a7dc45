#------------------------------------------------------------------------------
# tspc_hs__platch_1.tcl
# Layout of the TSPC p-latch, drawn in Magic
#------------------------------------------------------------------------------

namespace import -force template::*

frame tspc_hs__platch_1 9 {D CLK VGND VNB VPB VPWR Q}

# Contact rows
set nrow {0.42 0.76}
set nlow {0.42}
set prow {2.07 2.41 2.75}

# Diffusion strips
ndiff 0.14 0.83
pdiff 0.14 0.83
pdiff 1.12 3.17
ndiff 1.12 1.81
ndiff 2.48 3.17
ndiff 3.44 4.13
pdiff 3.44 4.13

# Gates: D, Din, CLK1, CLK2, X, Y
poly 0.485 0.23 3.13
poly 1.465 0.23 3.13
poly 1.905 1.13 3.225
poly 2.345 1.87 3.225
poly 2.825 0.23 3.13
poly 3.785 0.23 3.13

# Clocked pull-ups 0.18 um long over the p-row, widened away from the
# supply contact between them, to cut their leakage into a stored low
rect poly 1.80 1.87 1.83 3.225
rect poly 2.42 1.87 2.45 3.225

# Clock strap over the p-row, clear of the poly contact row
rect poly 1.80 3.075 2.45 3.225

# Poly contacts
rect poly 0.13 1.13 0.56 1.46
polycontact 0.18 1.21
rect poly 0.77 1.13 1.04 1.46
rect poly 1.04 1.16 1.39 1.31
polycontact 0.82 1.21
rect poly 1.77 1.13 2.04 1.46
polycontact 1.82 1.21
rect poly 2.49 1.16 2.90 1.43
polycontact 2.57 1.21
rect poly 3.43 1.13 3.86 1.46
polycontact 3.48 1.21

# Supply contacts
listrip 0.265 -0.085 1.01
contacts ndiffc 0.265 $nrow
listrip 1.685 -0.085 0.67
contacts ndiffc 1.685 $nlow
listrip 2.605 -0.085 0.67
contacts ndiffc 2.605 $nlow
listrip 3.565 -0.085 1.01
contacts ndiffc 3.565 $nrow
listrip 0.265 1.99 3.415
contacts pdiffc 0.265 $prow
listrip 2.125 1.99 3.415
contacts pdiffc 2.125 $prow
listrip 3.565 1.99 3.415
contacts pdiffc 3.565 $prow

# Din: input inverter output to the stage-one gate
listrip 0.705 0.34 3.00
contacts ndiffc 0.705 $nrow
contacts pdiffc 0.705 $prow
li 0.62 1.13 0.99 1.46

# X: stage-one output, lane through the n-row to the stage-two gate
listrip 1.245 0.34 3.00
contacts ndiffc 1.245 $nrow
contacts pdiffc 1.245 $prow
li 1.16 0.84 2.74 1.01
li 2.57 0.84 2.74 1.46

# Y: stage-two output to the output inverter
listrip 3.045 0.34 3.00
contacts ndiffc 3.045 $nrow
contacts pdiffc 3.045 $prow
li 2.96 1.21 3.73 1.38

# Pins
li 0.10 1.21 0.43 1.38
pin D   input  0.18 1.21 0.35 1.75
li 1.74 1.21 2.07 1.38
pin CLK input  1.82 1.21 1.99 1.75
listrip 4.005 0.34 3.00
contacts ndiffc 4.005 $nrow
contacts pdiffc 4.005 $prow
pin Q   output 3.92 0.34 4.09 3.00
