* tspc_hs__nlatch_1.spice
* TSPC n-latch schematic, transparent while CLK is high
*
* Dynamic nodes:
*   x  floats while CLK is low and din is high
*   y  floats while CLK is low

.subckt tspc_hs__nlatch_1 D CLK VGND VNB VPB VPWR Q

* input inverter
XMN0 din D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP0 din D VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* stage one, clocked pull-down at the ground end. Both stage pull-ups are
* 0.18 um long: at 0.15 um their leakage lifts a stored low within 30 ns at
* ff and 125 C.
XMP1 x din VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.18
XMN1 x din n1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 n1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15

* stage two
XMP3 y x VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.18
XMN3 y x n2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN4 n2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15

* static output stage
XMN5 Q y VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP5 Q y VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

.ends
