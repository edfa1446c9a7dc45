#------------------------------------------------------------------------------
# tspc_hs__dff_2.tcl
# Layout of the double-drive TSPC flip-flop
#------------------------------------------------------------------------------

namespace import -force template::*

frame tspc_hs__dff_2 18 {D CLK VGND VNB VPB VPWR Q}

dff::front
dff::tall_stage_two

# Output stage, three fingers over the full rows
dff::tall_output 3
