#------------------------------------------------------------------------------
# tspc_hs__dff_4.tcl
# Layout of the quadruple-drive TSPC flip-flop
#------------------------------------------------------------------------------

namespace import -force template::*

frame tspc_hs__dff_4 20 {D CLK VGND VNB VPB VPWR Q}

dff::front
dff::tall_stage_two

#------------------------------------------------------------------------------
# Output stage
#------------------------------------------------------------------------------

# Five fingers over the full rows
rect ndiff 6.995 $dff::nbottom 9.345 $dff::ntall
rect pdiff 6.665 $dff::pbottom 9.345 $dff::pfull
poly 7.33 0.23 3.13
poly 7.75 0.23 3.13
poly 8.17 0.23 3.13
poly 8.59 0.23 3.13
poly 9.01 0.23 3.13

# Supply contacts
listrip 7.12 -0.085 1.01
contacts ndiffc 7.12 $dff::nlong
listrip 7.12 1.99 3.415
contacts pdiffc 7.12 $dff::pall
listrip 7.96 -0.085 1.01
contacts ndiffc 7.96 $dff::nlong
listrip 7.96 1.99 3.415
contacts pdiffc 7.96 $dff::pall
listrip 8.80 -0.085 1.01
contacts ndiffc 8.80 $dff::nlong
listrip 8.80 1.99 3.415
contacts pdiffc 8.80 $dff::pall

# y2 to the gates, the others reached by a poly run under the Q strips
li 6.455 $dff::craise 7.285 [expr {$dff::craise + 0.17}]
li 7.115 1.375 7.285 1.705
rect poly 7.065 1.375 7.405 1.705
rect poly 7.405 1.375 9.01 1.525
polycontact 7.115 $dff::craise

# Q: three columns joined across the supply columns between them
contacts ndiffc 7.54 $dff::nrow
contacts pdiffc 7.54 $dff::pall
contacts ndiffc 8.38 $dff::nrow
contacts pdiffc 8.38 $dff::pall
listrip 8.38 0.34 3.00
contacts ndiffc 9.22 $dff::nrow
contacts pdiffc 9.22 $dff::pall
listrip 9.22 0.34 3.00
li 7.625 $dff::craise 9.135 [expr {$dff::craise + 0.17}]
pin Q output 7.455 0.34 7.625 3.00
