#------------------------------------------------------------------------------
# tspc_hs__dff_1.tcl
# Layout of the TSPC rising-edge flip-flop, drawn in Magic
#------------------------------------------------------------------------------

namespace import -force template::*

frame tspc_hs__dff_1 17 {D CLK VGND VNB VPB VPWR Q}

dff::front

#------------------------------------------------------------------------------
# n-stage two
#------------------------------------------------------------------------------

# The p-row breaks for the last clock column
rect ndiff 5.445 $dff::nbottom 6.665 $dff::ntop
rect pdiff 5.93  $dff::pbottom 6.665 $dff::pfull

# The clocked NMOS reaches the strap through the break in the p-row, and the
# x2 gate stays clear of the strap
poly 5.78 0.23 3.225
poly 6.295 0.23 3.13
rect poly 6.19 1.73 6.22 3.13

# Supply contacts
listrip 5.57 -0.085 0.67
contacts ndiffc 5.57 $dff::nlow
listrip 6.055 1.99 3.415
contacts pdiffc 6.055 $dff::pall

# x2 over the last clock column to the stage-two gate
li 4.965 1.27 6.285 1.44
li 6.115 1.19 6.285 1.52
rect poly 6.065 1.19 6.37 1.52
polycontact 6.115 1.27

# y2: n-latch output
listrip 6.54 0.34 3.00
contacts ndiffc 6.54 $dff::nrow
contacts pdiffc 6.54 $dff::pall

#------------------------------------------------------------------------------
# Output stage
#------------------------------------------------------------------------------

# Two fingers. The PMOS are held to 0.875 um to lighten y2.
rect ndiff 6.935 $dff::nbottom 8.025 $dff::ntop
rect pdiff 6.935 $dff::pbottom 8.025 $dff::pshort
poly 7.27 0.23 2.865
poly 7.69 0.23 2.865

# Supply contacts
listrip 7.06 -0.085 0.67
contacts ndiffc 7.06 $dff::nlow
listrip 7.06 1.99 3.415
contacts pdiffc 7.06 $dff::prow
listrip 7.90 -0.085 0.67
contacts ndiffc 7.90 $dff::nlow
listrip 7.90 1.99 3.415
contacts pdiffc 7.90 $dff::prow

# y2 to the gates, the second reached by a poly run under the Q strip
li 6.455 1.27 7.225 1.44
li 7.055 1.19 7.225 1.52
rect poly 7.005 1.19 7.345 1.52
rect poly 7.345 1.22 7.69 1.37
polycontact 7.055 1.27

# Q
contacts ndiffc 7.48 $dff::nrow
contacts pdiffc 7.48 $dff::prow
pin Q output 7.395 0.34 7.565 2.66
