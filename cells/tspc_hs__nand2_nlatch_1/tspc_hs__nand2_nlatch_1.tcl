#------------------------------------------------------------------------------
# tspc_hs__nand2_nlatch_1.tcl
# Layout of the dynamic NAND2 with n-latch
#------------------------------------------------------------------------------

namespace import -force template::*

frame tspc_hs__nand2_nlatch_1 10 {A B CLK VGND VNB VPB VPWR Q}

# Contact rows
set nrow  {0.42 0.76}
set nlow  {0.42}
set prow  {2.07 2.41 2.75}
set phigh {2.41 2.75}
set ptop  {2.75}

# Diffusion strips: NAND stack, latch stage, output inverters. The m1
# precharge device is 0.42 um wide, at the top of the p-row.
ndiff 0.135 1.655
rect pdiff 0.135 2.58 0.915 3.00
ndiff 1.96 3.17
pdiff 1.96 3.17
ndiff 3.44 4.665
pdiff 3.44 4.665

# Gates: CLK1, B, A, CLK2, X, Y, YB. CLK1 is 0.25 um long over the m1
# precharge device, and CLK2 over both of its devices.
poly 0.475 0.23 3.225
rect poly 0.40 2.45 0.65 3.225
poly 0.835 0.23 1.63
poly 1.315 0.23 1.46
rect poly 2.225 0.23 2.475 3.225
poly 2.83  0.23 3.13
poly 3.78  0.23 3.13
poly 4.21  0.23 3.13

# The pull-up of y is 0.16 um long over the p-row, to cut its leakage into
# a stored low; the contacts on both sides leave no room for more
rect poly 2.75 1.87 2.91 3.13

# Clock strap over the p-row joins the two clock columns
rect poly 0.40 3.075 2.475 3.225

# Poly contacts
rect poly 0.76 1.30 1.03 1.63
polycontact 0.81 1.38
rect poly 1.24 1.13 2.005 1.46
polycontact 1.785 1.21
rect poly 2.215 1.13 2.485 1.46
polycontact 2.265 1.21
rect poly 2.695 1.13 2.965 1.46
polycontact 2.745 1.21
rect poly 3.585 1.13 3.855 1.46
polycontact 3.635 1.21
rect poly 4.065 1.13 4.335 1.46
polycontact 4.115 1.21

# Supply contacts
listrip 0.26 -0.085 0.67
contacts ndiffc 0.26 $nlow
listrip 2.085 -0.085 0.67
contacts ndiffc 2.085 $nlow
listrip 3.995 -0.085 0.67
contacts ndiffc 3.995 $nlow
listrip 0.79 2.58 3.415
contacts pdiffc 0.79 $ptop
listrip 2.615 1.99 3.415
contacts pdiffc 2.615 $prow
listrip 3.995 2.33 3.415
contacts pdiffc 3.995 $phigh

# M1: stack node to its precharge device, lane over the n-row
listrip 1.05 0.34 1.01
contacts ndiffc 1.05 $nrow
li 0.175 0.84 1.135 1.01
listrip 0.26 0.84 3.00
contacts pdiffc 0.26 $ptop

# X: NAND output, lane above the poly contacts to the latch gate
listrip 1.53 0.34 1.80
contacts ndiffc 1.53 $nrow
li 1.445 1.63 2.915 1.80
listrip 2.085 1.63 3.00
contacts pdiffc 2.085 $prow
li 2.745 1.13 2.915 1.80

# Y: latch output, joined beside its contacts to clear the X contact
listrip 3.045 0.34 0.67
contacts ndiffc 3.045 $nlow
li 2.96 0.50 3.255 0.67
li 3.085 0.50 3.255 2.16
li 2.96 1.99 3.255 2.16
listrip 3.045 1.99 3.00
contacts pdiffc 3.045 $prow
li 3.085 1.21 3.885 1.38

# YB: first inverter output, around the Y contact to the last gate
listrip 3.565 0.34 1.01
contacts ndiffc 3.565 $nrow
li 3.48 0.84 4.285 1.01
li 4.115 0.84 4.285 2.16
li 3.48 1.99 4.285 2.16
listrip 3.565 1.99 3.00
contacts pdiffc 3.565 $prow

# Pins
pin A   input  1.785 0.84 1.955 1.46
pin B   input  0.81 1.21 1.215 1.75
li 1.045 1.21 1.215 3.00
pin CLK input  2.265 0.84 2.435 1.46
listrip 4.54 0.34 3.00
contacts ndiffc 4.54 $nrow
contacts pdiffc 4.54 $prow
pin Q   output 4.455 0.34 4.625 3.00
