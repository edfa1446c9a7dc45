* tspc_hs__platch_1.spice
* TSPC p-latch schematic, transparent while CLK is low
*
* Dynamic nodes:
*   x  floats while CLK is high and din is low
*   y  floats while CLK is high

.subckt tspc_hs__platch_1 D CLK VGND VNB VPB VPWR Q

* input inverter
XMN0 din D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP0 din D VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* stage one, clocked pull-up at the supply end. Both clocked pull-ups are
* 0.18 um long: at 0.15 um their leakage lifts a stored low within 30 ns at
* ff and 125 C.
XMN1 x din VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 x din p1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP2 p1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.18

* stage two
XMN3 y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP3 y x p2 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP4 p2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.18

* static output stage
XMN5 Q y VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP5 Q y VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

.ends
