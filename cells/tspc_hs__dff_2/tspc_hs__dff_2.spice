* tspc_hs__dff_2.spice
* Double-drive TSPC flip-flop schematic, p-latch then n-latch
*
* Dynamic nodes:
*   x1  floats while CLK is high and din is low
*   y1  floats while CLK is high and x1 is low
*   x2  floats while CLK is low and y1 is high
*   y2  floats while CLK is low

.subckt tspc_hs__dff_2 D CLK VGND VNB VPB VPWR Q

* Widths are those of the layout rows: NMOS 0.72 um and PMOS 0.875 um, but
* 1.14 um for the PMOS of the input inverter and the y2 pull-up. Devices
* named with a B suffix are second fingers, in parallel with the device of
* the same name. A finger of a series stack has its own inner node (p1b,
* p2b), since the two fingers of a stage sit on either side of a supply
* contact. The pull-ups of p-stage two stay at 0.875 um and x2 has two
* pull-ups, so that x2 holds on a slow falling CLK edge (the clock race)
* and y1 holds low while CLK is high.
*
* The clocked and dynamic devices are those of tspc_hs__dff_1. n-stage two
* and the output stage use a taller n-row of 0.905 um. y2 has a second
* pull-up, XMP7B, and the output stage has three fingers with full 1.14 um
* PMOS.

* input inverter
XMN0  din D VGND VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XMN0B din D VGND VNB sky130_fd_pr__nfet_01v8 w=0.72 l=0.15
XMP0  din D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15
XMP0B din D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14 l=0.15

* p-latch stage one, clocked pull-up at the supply end. The clocked pull-ups
* and the pull-ups of x2 and y2 are 0.18 um long: at 0.15 um their leakage
* lifts a stored low within about 50 ns at ff and 125 C.
XMN1  x1  din VGND VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15
XMN1B x1  din VGND VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15
XMP1  x1  din p1   VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMP2  p1  CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18
XMP1B x1  din p1b  VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMP2B p1b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18

* p-latch stage two
XMN3  y1  x1  VGND VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15
XMP3  y1  x1  p2   VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMP4  p2  CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18
XMP3B y1  x1  p2b  VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.15
XMP4B p2b CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18

* n-latch stage one, clocked pull-down at the ground end
XMP5  x2 y1  VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18
XMP5B x2 y1  VPWR VPB sky130_fd_pr__pfet_01v8 w=0.875 l=0.18
XMN5  x2 y1  n1   VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15
XMN6  n1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.72  l=0.15

* n-latch stage two
XMP7  y2 x2  VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14  l=0.18
XMP7B y2 x2  VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14  l=0.18
XMN7  y2 x2  n2   VNB sky130_fd_pr__nfet_01v8 w=0.905 l=0.15
XMN8  n2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.905 l=0.15

* static output stage
XMN9  Q y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.905 l=0.15
XMN9B Q y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.905 l=0.15
XMN9C Q y2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.905 l=0.15
XMP9  Q y2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14  l=0.15
XMP9B Q y2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14  l=0.15
XMP9C Q y2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.14  l=0.15

.ends
