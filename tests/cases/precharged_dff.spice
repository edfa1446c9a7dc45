* precharged_dff.spice
* Study flip-flop: p-stage, precharged n-stage, three-transistor latch
*
* Dynamic nodes:
*   x1  floats while CLK is high and D is low
*   x2  floats while CLK is high and x1 is low
*   y2  floats while CLK is low
*
* The stack nodes n1 and n2 keep no value of their own: n1 is discharged by
* the foot at every rising CLK, and n2 is joined to y2 while x2 is precharged.
*
* x1, x2, y2 and Q are four inversions, so Q = D without an input inverter.
* The n-latch needs no first stage because x2 is precharged high while CLK is
* low, which keeps the pull-up of y2 off while the foot keeps its pull-down off.

.subckt precharged_dff D CLK VGND VNB VPB VPWR Q

* p-stage, clocked pull-up at the supply end. The clocked pull-up, the
* precharge device and the pull-up of y2 are 0.18 um long, as in
* tspc_hs__dff_1, to cut their leakage into a stored low.
XMN1 x1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 x1 D p1 VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
XMP2 p1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.18

* precharged n-stage, clocked foot at the ground end
XMP3 x2 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.18
XMN3 x2 x1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN4 n1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15

* three-transistor n-latch stage
XMP5 y2 x2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.7 l=0.18
XMN5 y2 x2 n2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN6 n2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15

* static output stage
XMN9 Q y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP9 Q y2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

.ends
