#------------------------------------------------------------------------------
# tspc_hs__dff_2.tcl
# Layout of the double-drive TSPC flip-flop
#------------------------------------------------------------------------------

namespace import -force template::*

frame tspc_hs__dff_2 18 {D CLK VGND VNB VPB VPWR Q}

dff::front
dff::tall_stage_two

#------------------------------------------------------------------------------
# Output stage
#------------------------------------------------------------------------------

# Three fingers over the full rows
rect ndiff 6.995 $dff::nbottom 8.505 $dff::ntall
rect pdiff 6.665 $dff::pbottom 8.505 $dff::pfull
poly 7.33 0.23 3.13
poly 7.75 0.23 3.13
poly 8.17 0.23 3.13

# Supply contacts
listrip 7.12 -0.085 1.01
contacts ndiffc 7.12 $dff::nlong
listrip 7.12 1.99 3.415
contacts pdiffc 7.12 $dff::pall
listrip 7.96 -0.085 1.01
contacts ndiffc 7.96 $dff::nlong
listrip 7.96 1.99 3.415
contacts pdiffc 7.96 $dff::pall

# y2 to the gates, the others reached by a poly run under the Q strips
li 6.455 $dff::craise 7.285 [expr {$dff::craise + 0.17}]
li 7.115 1.375 7.285 1.705
rect poly 7.065 1.375 7.405 1.705
rect poly 7.405 1.375 8.17 1.525
polycontact 7.115 $dff::craise

# Q: two columns joined across the supply column between them
contacts ndiffc 7.54 $dff::nrow
contacts pdiffc 7.54 $dff::pall
contacts ndiffc 8.38 $dff::nrow
contacts pdiffc 8.38 $dff::pall
listrip 8.38 0.34 3.00
li 7.625 $dff::craise 8.295 [expr {$dff::craise + 0.17}]
pin Q output 7.455 0.34 7.625 3.00
