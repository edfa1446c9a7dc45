* retention_empty_block.spice
* Latch schematic whose list of dynamic nodes is empty
*
* Dynamic nodes:
*

.subckt tspc_hs__nlatch_1 D CLK VGND VNB VPB VPWR Q
XMN5 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP5 Q D VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
