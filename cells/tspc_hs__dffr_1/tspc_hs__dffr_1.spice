* tspc_hs__dffr_1.spice
* TSPC rising-edge flip-flop with asynchronous active-low reset
*
* Dynamic nodes:
*   x1  floats while CLK is high and din is low
*   y1  floats while CLK is high and x1 is low and RESET_B is high
*   x2  floats while CLK is low and y1 is high and RESET_B is high
*   y2  floats while CLK is low

.subckt tspc_hs__dffr_1 D CLK RESET_B VGND VNB VPB VPWR Q

* tspc_hs__dff_1 with reset. RESET_B low sets every dynamic node of both
* latch halves, in either clock phase: the input NAND holds din high, so x1
* is pulled low; a pull-up holds y1 high; the inverted reset rst pulls x2
* low, so y2 is pulled high and Q is low. No reset device fights a device
* that the held levels leave on. After RESET_B rises while CLK is high, x1
* low keeps y1 high and x2 low until CLK falls; after it rises while CLK is
* low, the p-latch takes D and x2 low keeps y2 high until the next rising
* edge. Widths and names follow tspc_hs__dff_1; devices named with an R
* are the reset's. The NAND PMOS are 0.875 um, not the 1.14 um of the
* dff_1 inverter, because the D gates end below the RESET_B strap of the
* layout, and the RESET_B pull-up of din has a second finger (XMPR0B).
* XMNR2 is 0.42 um and shares the x2 diffusion of the core, so that it
* adds little load to x2, which lies in the falling D-to-Q path.

* input NAND of D and RESET_B
XMN0  din  D       r0   VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XMNR0 r0   RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XMN0B din  D       r0b  VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XMNR0B r0b RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XMP0  din  D       VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMP0B din  D       VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMPR0 din  RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMPR0B din RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15

* reset inverter
XMNRI rst RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15
XMPRI rst RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15

* p-latch stage one
XMN1  x1  din VGND VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15
XMN1B x1  din VGND VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15
XMP1  x1  din p1   VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMP2  p1  CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18
XMP1B x1  din p1b  VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMP2B p1b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18

* p-latch stage two, with the reset pull-up of y1
XMN3  y1  x1  VGND VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15
XMP3  y1  x1  p2   VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMP4  p2  CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18
XMP3B y1  x1  p2b  VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMP4B p2b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18
XMPR1 y1  RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18

* n-latch stage one, with the reset pull-down of x2
XMP5  x2 y1  VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18
XMP5B x2 y1  VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18
XMN5  x2 y1  n1   VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15
XMN6  n1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15
XMNR2 x2 rst VGND VNB sky130_fd_pr__nfet_01v8 w=0.42  l=0.15

* n-latch stage two
XMP7 y2 x2  VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14  l=0.18
XMN7 y2 x2  n2   VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15
XMN8 n2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15

* static output stage
XMN9  Q y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XMN9B Q y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XMP9  Q y2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMP9B Q y2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15

.ends
