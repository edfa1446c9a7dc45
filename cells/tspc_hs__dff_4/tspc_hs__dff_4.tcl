#------------------------------------------------------------------------------
# tspc_hs__dff_4.tcl
# Layout of the quadruple-drive TSPC flip-flop
#------------------------------------------------------------------------------

namespace import -force template::*

frame tspc_hs__dff_4 20 {D CLK VGND VNB VPB VPWR Q}

dff::front
dff::tall_stage_two

# Output stage, five fingers over the full rows
dff::tall_output 5
