* retention_conditions.spice
* Dynamic-node lines with one, two and no conditions
*
* Dynamic nodes:
*   x   floats while CLK is high and A&B is low
*   m1  floats while CLK is high and !(A|B) is high and din is low
*   y   floats while CLK is low
*
* Prose after the block is not read.

.subckt retention_conditions A B CLK VGND VNB VPB VPWR Q
.ends
