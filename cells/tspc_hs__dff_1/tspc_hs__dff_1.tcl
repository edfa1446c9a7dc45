#------------------------------------------------------------------------------
# tspc_hs__dff_1.tcl
# Layout of the TSPC rising-edge flip-flop, drawn in Magic
#------------------------------------------------------------------------------

namespace import -force template::*

frame tspc_hs__dff_1 12 {D CLK VGND VNB VPB VPWR Q}

# Device rows, taller than the template's: n-row 0.36 to 1.08, p-row from
# 1.86. The poly contacts sit between them at 1.27. The PMOS under the clock
# strap along the top of the cell end at 2.70, so that their poly ends below
# the strap.
set nrow  {0.42 0.76}
set nlow  {0.42}
set prow  {2.07 2.41}
set phigh {2.41}
set pfull {2.07 2.41 2.75}
set ptop  {2.41 2.75}
set pnarrow_top 2.70
set nbottom 0.36
set ntop    1.08
set pbottom 1.86

# Diffusion: input inverter with p-stage one, p-stage two with n-stage one,
# n-stage two with the output inverter
rect ndiff 0.14 $nbottom 1.62 $ntop
rect pdiff 0.14 $pbottom 1.62 $pnarrow_top
rect ndiff 1.92 $nbottom 3.62 $ntop
rect pdiff 1.92 $pbottom 3.62 $pnarrow_top
rect ndiff 3.89 $nbottom 5.625 $ntop
rect pdiff 3.89 $pbottom 4.59 $pnarrow_top
rect pdiff 4.89 $pbottom 5.625 3.00

# Gates: D, CLK (p only), din, x1, CLK, y1, x2, CLK (n only), y2
poly 0.475 0.23 2.83
poly 0.925 1.73 3.225
poly 1.285 0.23 2.83
poly 2.255 0.23 2.83
poly 2.675 0.23 3.225
poly 3.155 0.23 2.83
poly 4.225 0.23 2.83
poly 4.74  0.23 3.225
poly 5.225 0.23 3.13

# Four pull-ups 0.18 um long over the p-row, to cut their leakage into a
# stored low: both clocked ones of the p-latch and those of x2 and y2
rect poly 0.82 1.73 0.85 3.225
rect poly 2.57 1.73 2.60 3.225
rect poly 3.23 1.73 3.26 2.83
rect poly 4.30 1.73 4.33 2.83

# Clock strap above the narrow p-row, clear of the rail contacts. The last
# clock column reaches it through the break in the output stage's p-row.
rect poly 0.82 3.075 4.815 3.225

# Supply contacts
listrip 0.685 -0.085 0.67
contacts ndiffc 0.685 $nlow
listrip 0.685 2.33 3.415
contacts pdiffc 0.685 $phigh
listrip 2.465 -0.085 0.67
contacts ndiffc 2.465 $nlow
listrip 2.915 1.99 3.415
contacts pdiffc 2.915 $prow
listrip 4.465 1.99 3.415
contacts pdiffc 4.465 $prow
listrip 5.015 -0.085 0.67
contacts ndiffc 5.015 $nlow
listrip 5.015 1.99 3.415
contacts pdiffc 5.015 $pfull

# D: pin left of its gate
rect poly 0.13 1.19 0.55 1.52
polycontact 0.18 1.27
li 0.10 1.27 0.43 1.44
pin D input 0.18 1.21 0.35 1.75

# din: inverter output, along the top of the n-row and the foot of the
# p-row into the poly contact of the stage-one gate
listrip 0.265 0.34 1.01
contacts ndiffc 0.265 $nrow
listrip 0.265 1.99 2.66
contacts pdiffc 0.265 $prow
li 0.18 0.84 1.01 1.01
li 0.18 1.99 1.01 2.16
li 0.84 0.84 1.01 2.16
rect poly 0.79 1.19 1.36 1.52
polycontact 0.84 1.27

# x1: p-stage-one output, poly run under the y1 strip to the stage-two gate
listrip 1.495 0.34 2.66
contacts ndiffc 1.495 $nrow
contacts pdiffc 1.495 $prow
li 1.41 1.19 1.79 1.52
rect poly 1.57 1.19 1.84 1.52
rect poly 1.84 1.22 2.18 1.37
polycontact 1.62 1.27

# y1: p-latch output, along the top of the n-row to the n-stage-one gate
listrip 2.045 0.34 2.66
contacts ndiffc 2.045 $nrow
contacts pdiffc 2.045 $prow
li 1.96 0.84 3.24 1.01
li 3.07 0.84 3.24 1.52
rect poly 3.02 1.19 3.29 1.52
polycontact 3.07 1.27

# CLK: pin on the one clock column that crosses both rows
rect poly 2.54 1.19 2.81 1.52
polycontact 2.59 1.27
li 2.51 1.27 2.84 1.44
pin CLK input 2.59 1.21 2.76 1.75

# x2: n-stage-one output, poly run under the y2 strip to the stage-two gate
listrip 3.495 0.34 2.66
contacts ndiffc 3.495 $nrow
contacts pdiffc 3.495 $prow
li 3.41 1.19 3.76 1.52
rect poly 3.54 1.19 3.81 1.52
rect poly 3.81 1.22 4.15 1.37
polycontact 3.59 1.27

# y2: n-latch output, over the clock column to the output-stage gate
listrip 4.015 0.34 2.66
contacts ndiffc 4.015 $nrow
contacts pdiffc 4.015 $prow
li 3.93 1.27 5.245 1.44
li 5.075 1.19 5.245 1.52
rect poly 5.025 1.19 5.295 1.52
polycontact 5.075 1.27

# Q
contacts ndiffc 5.50 $nrow
contacts pdiffc 5.50 $pfull
pin Q output 5.415 0.34 5.585 3.00
