* tspc_hs__nand2_nlatch_1.spice
* Dynamic NAND2 merged with a TSPC n-latch
*
* Dynamic nodes:
*   x   floats while CLK is high and A&B is low
*   m1  floats while CLK is high and B is low
*   y   floats while CLK is low
*
* The stack nodes m2 and n2 keep no value of their own: m2 is discharged by
* the foot at every rising CLK, and n2 is joined to y while x is precharged.
*
* On the rising CLK edge the latch foot turns on while x is still high, and
* y falls until the NAND stack pulls x down. The latch foot and both
* precharge devices therefore have long channels, and the m1 precharge device
* is narrow: the stack has less to fight on a slow edge, and y loses little
* charge before x has fallen.

.subckt tspc_hs__nand2_nlatch_1 A B CLK VGND VNB VPB VPWR Q

* dynamic NAND, clocked foot at the ground end
XMP0 x CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.25
XMN0 x A m1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN1 m1 B m2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN2 m2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15

* m1 precharges with x, so A rising while B = 0 finds no low node to share with
XMP1 m1 CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* latch stage, own clocked foot. The pull-up of y is 0.16 um long, as long as
* the contacts beside it allow: at 0.15 um its leakage lifts a stored low
* within 30 ns at ff and 125 C.
XMP2 y x VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.16
XMN3 y x n2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMN4 n2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.25

* static output stage
XMN5 yb y VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP5 yb y VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN6 Q yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP6 Q yb VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15

.ends
