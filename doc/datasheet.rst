=================
tspc_hs Datasheet
=================

tspc_hs is a library of true-single-phase-clocked (TSPC) latches, flip-flops and merged dynamic
cells for SKY130. Every cell is drawn on the row template of sky130_fd_sc_hs, so it abuts the
kit's cells and is placed in the same 3.33 um rows. The circuits follow the latch family and
clocking rules of Design Techniques for High-Speed Datapaths, section 2.2. One clock, CLK, is
distributed. An inverted clock may be made inside a cell for precharge devices only, never for a
latch. The devices are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 with no
threshold-adjust implant, at L = 0.15 um except the PMOS next to nodes that float low, which are
0.18 um long (0.16 um in tspc_hs__nand2_nlatch_1) to hold those nodes at 125 C (section 6.6),
and three clocked devices of tspc_hs__nand2_nlatch_1 at L = 0.25 um (section 2.4).


1. Row Template
===============

The template was measured from the GDS of sky130_fd_sc_hs__inv_1 in the sky130hs platform of the
flow. The numbers below are in um, with the cell origin at its lower left corner and W its width.

=========================  ===============  ====================================
Feature                    Layer (GDS)      Extent
=========================  ===============  ====================================
cell boundary              areaid.sc 81/4   x 0 to W, y 0 to 3.33
width                                       a whole number of 0.48 um sites
VGND rail                  met1 68/20       y -0.245 to 0.245, full width
VPWR rail                  met1 68/20       y 3.085 to 3.575, full width
VGND rail                  li1 67/20        y -0.085 to 0.085, full width
VPWR rail                  li1 67/20        y 3.245 to 3.415, full width
n-well                     nwell 64/20      x -0.19 to W + 0.19, y 1.66 to 3.52
n+ implant                 nsdm 93/44       x 0 to W, y -0.19 to 1.66
p+ implant                 psdm 94/20       x 0 to W, y 1.66 to 3.52
nitride poly cut           npc 95/20        x 0 to W, y 1.11 to 1.70
=========================  ===============  ====================================

The tcltest file of the template compares the first nine rows with the kit cell on every test
run. The npc band is the project's own. Kit cells end their npc at the cell edge at various
heights, and a band that spans the whole width merges with theirs instead of leaving a notch
narrower than the npc spacing rule, which the abutment check of ``signoff run`` reported against
sky130_fd_sc_hs__inv_1 before the band was drawn. Implants and npc are written as Magic mask hints, because
Magic would otherwise draw them only around the devices.

Inside every tspc_hs cell the n-row diffusion lies at y 0.36 to 1.00 (W = 0.64 um) and the p-row
diffusion at y 2.00 to 3.00 (W = 1.0 um). Poly contacts lie in one row between y 1.21 and 1.55,
which keeps them 0.19 um from n-diffusion and 0.11 um from psdm. Diffusion, poly, li1 and met1
stay at least half their spacing rule from the cell edge (0.135, 0.105, 0.085 and 0.07 um), as
in the kit.

The met1 routing tracks run horizontally at y = 0.185 + 0.37 k. Tracks 0 and 8 lie under the
rails. Every signal pin is on li1 and must offer an mcon landing on at least two of the tracks 1
to 7 in both row orientations (N and FS). The cells are tapless. Rows are tapped by
sky130_fd_sc_hs__tapvpwrvgnd_1 every 14 um.


2. Cells
========

The cells drawn so far are listed below with their kit neighbours. Widths and areas are those
that the lvs check of ``signoff run`` reported for the layouts of this release, and the kit areas
are those of the sky130hs LEF. The first four are the central cells of signoff/central.toml;
signoff/tspc_hs.toml holds all seven.

=======================  ======================================  =====  ==========  ===========  =================================  ==========
Cell                     Function                                Sites  Area (um2)  Transistors  Kit neighbour                      Kit area
=======================  ======================================  =====  ==========  ===========  =================================  ==========
tspc_hs__nlatch_1        latch, transparent while CLK=1          9      14.386      10           sky130_fd_sc_hs__dlxtp_1           25.574
tspc_hs__platch_1        latch, transparent while CLK=0          9      14.386      10           sky130_fd_sc_hs__dlxtn_1           22.378
tspc_hs__dff_1           flip-flop, rising CLK edge              17     27.173      26           sky130_fd_sc_hs__dfxtp_1           27.173
tspc_hs__nand2_nlatch_1  latch of A&B, transparent while CLK=1   10     15.984      12           sky130_fd_sc_hs__nand2_1, dlxtp_1  30.370
tspc_hs__dff_2           flip-flop for twice the load            18     28.771      29           sky130_fd_sc_hs__dfxtp_2           28.771
tspc_hs__dff_4           flip-flop for four times the load       20     31.968      33           sky130_fd_sc_hs__dfxtp_4           31.968
tspc_hs__dffr_1          flip-flop, reset by RESET_B=0           23     36.763      34           sky130_fd_sc_hs__dfrtp_1           36.763
=======================  ======================================  =====  ==========  ===========  =================================  ==========

The latches and the flip-flop have the pins below, in the port order of their schematics, LEF
and layouts.

=====  =========  ==============================================
Pin    Direction  Function
=====  =========  ==============================================
D      input      data
CLK    input      clock
VGND   inout      ground rail
VNB    inout      p-well
VPB    inout      n-well
VPWR   inout      supply rail
Q      output     stored data, driven by a static inverter
=====  =========  ==============================================

2.1 tspc_hs__nlatch_1
---------------------

The n-latch is the TSPC n-latch of the reference, Figure 2.4 (A). An input inverter drives
node din. The first stage pulls x up through a PMOS gated by din, and down through an NMOS gated
by din in series with an NMOS gated by CLK. The second stage is built the same way from x to y.
A static inverter drives Q from y. While CLK is high both stages invert, so Q follows D. While
CLK is low the first stage can only pull x up and the second stage cannot pull y down, so y
holds.

The clocked NMOS of each stage sits at the ground end of its stack, so that the two clocked
devices share one ground contact and one poly strap under the n-row. The input inverter sets
the polarity (Q = D) and gives D a static gate load instead of the dynamic first stage.

The dynamic nodes are listed in the schematic. Node x floats while CLK is low and din is high.
Node y floats while CLK is low. A charge-sharing droop of y onto the inner node n2 can occur when
x rises during the held phase, and the retention bench of section 6.4 measures it. The pull-ups of
x and y are 0.18 um long, because at 0.15 um their leakage lifted a stored low by 30 % of VDD
within 28.4 ns at ff, 1.95 V and 125 C (retention bench on the previous layout, section 6.4). Each supply contact beside them sits 0.03 um further
out, and the cell stays 9 sites wide.

2.2 tspc_hs__platch_1
---------------------

The p-latch is the dual of the n-latch, Figure 2.4 (B) of the reference. Its stages pull up
through a PMOS gated by the stage input in series with a PMOS gated by CLK at the supply end,
and pull down through one NMOS. While CLK is low Q follows D. While CLK is high the stages can
only pull down, so y holds. Node x floats while CLK is high and din is low, and node y floats
while CLK is high. Both clocked PMOS are 0.18 um long, because at 0.15 um their leakage lifted y
by 30 % of VDD 26.6 ns after the clock stopped high, at ff, 1.95 V and 125 C, and flipped Q after
39.3 ns (retention bench on the previous layout, section 6.4). They are widened over the p-row away from the supply contact between them.

2.3 tspc_hs__dff_1
------------------

The flip-flop is the p-latch of tspc_hs__platch_1 followed directly by the two stages of the
n-latch, with a static output inverter. While CLK is low the p-latch is transparent and its
output y1 follows !D, and the n-latch holds y2. While CLK is high the p-latch holds y1 and the
n-latch passes it, so Q takes the value that D had at the rising CLK edge. The input inverter
gives Q = D and a static gate load on D. The circuit has 16 transistors: the input inverter, four
clocked stages of three transistors each and the output inverter. Ten of them are drawn as two
fingers, so the layout holds 26 devices.

The cell is 17 sites wide, the width of sky130_fd_sc_hs__dfxtp_1, so that the p-latch can have
the PMOS width that its setup needs (section 7). The columns are, from the left: the input
inverter, the first p-latch stage, the second p-latch stage, the first n-latch stage, the second
n-latch stage and the output inverter. Every connection is on li1 and poly, with no met1 inside
the cell, so that tracks 1 to 7 stay free for routing. A poly clock strap along the top of the
cell joins the clocked gates from the first p-latch stage to the second n-latch stage. The PMOS
under it are 0.875 um wide, so that their poly ends 0.21 um below it. The input inverter, the
pull-up of y2 and the output inverter lie outside the strap and use the full 1.14 um p-row. The
CLK pin is on the clock column that crosses both rows in the second p-latch stage.

The input inverter, the data and clocked PMOS of both p-latch stages, the pull-up of x2, the
NMOS of the first p-latch stage and both devices of the output inverter have a second finger
(schematic names with a B suffix). The two fingers of a p-latch stack sit on either side of a
supply contact, so each finger has its own inner node (p1 and p1b, p2 and p2b). The NMOS are
0.72 um wide. The sizes trade setup against the clock race: a wider clocked pull-up of y1 (XMP4) shortens
the falling data edge's setup, but on a slow falling CLK edge it lets y1 rise while the foot of
x2 still conducts, so x2 droops and y2 is charged within the held phase. XMP4 therefore keeps
0.875 um a finger, and the pull-up of x2 has two fingers to hold x2 on that edge.

The dynamic nodes are listed in the schematic. Node x1 floats while CLK is high and din is low,
y1 while CLK is high and x1 is low, x2 while CLK is low and y1 is high, and y2 while CLK is low.
Both clocked PMOS of the p-latch and the pull-ups of x2 and y2, fingers included, are 0.18 um
long, for the reason given in section 2.2.
The planted fault of section 5 cuts the poly contact that joins y1 to the gates of the first
n-latch stage.

2.4 tspc_hs__nand2_nlatch_1
---------------------------

The cell is the n-type dynamic NAND followed by the three-transistor latch stage of the
reference, Figure 2.5. While CLK is low a PMOS precharges node x, and a second PMOS precharges
the stack node m1 between the A and B devices. While CLK is high x discharges through A, B and a
clocked foot when A&B = 1. The latch stage pulls y up through a PMOS gated by x and down through
an NMOS gated by x in series with its own clocked foot, so y = A&B while CLK is high and y holds
while CLK is low. Two static inverters drive Q from y, which gives Q = A&B with a static output.
The pins are those of the latches with A and B in place of D, in the order A, B, CLK, VGND, VNB,
VPB, VPWR, Q.

A and B are evaluation inputs, stable or rising while CLK is high (section 8.2). A may therefore
rise in the high phase while B is low and m1 is still low from an earlier discharge, and x
would then share its charge with m1. The m1 precharge device removes that case. The latch stage
has a foot of its own, because a foot shared with the NAND would join y to the NAND stack while
CLK is low. Its clocked NMOS sits at the ground end as in the n-latch. The dynamic nodes x, m1
and y are listed in the schematic. The stack nodes m2 and n2 keep no value of their own, because
the foot discharges m2 at every rising CLK and n2 is joined to y while x is precharged. The
pull-up of y is 0.16 um long, as long as the contacts on both sides of it allow in 10 sites.

At the rising CLK edge the latch foot turns on while x is still precharged high, so y falls
until the NAND stack has pulled x down, even when A&B = 1 and y should stay high. The latch foot
and both precharge PMOS therefore have L = 0.25 um, and the m1 precharge PMOS is 0.42 um wide.
The weaker foot slows the fall of y, and the weaker precharge devices let the stack pull x
down earlier on a slow edge, because they no longer fight it as hard while CLK rises. They only
have to restore x and m1 within the low phase. The device sizes are listed below.

==============================  ==========  ==========  =========
Device                          Type        W (um)      L (um)
==============================  ==========  ==========  =========
x precharge                     PMOS        1.0         0.25
m1 precharge                    PMOS        0.42        0.25
A, B and NAND foot              NMOS        0.64        0.15
latch pull-up                   PMOS        1.0         0.16
latch pull-down                 NMOS        0.64        0.15
latch foot                      NMOS        0.64        0.25
output inverters                NMOS, PMOS  0.64, 1.0   0.15
==============================  ==========  ==========  =========

The case deck ``make case-glitch`` holds A = B = 1 at ff, 1.95 V and 125 C, where the dip is
deepest, and prints the lowest v(Q) and v(y) after a rising CLK edge for clock slews from 0.05
to 1 ns (20 to 80 % of a straight ramp) with 4 fF on Q. Its results on the layout of this
release, with the pull-up of y at 0.16 um, are listed below.

==========  ==========  ==========
Slew (ns)   Q min (V)   y min (V)
==========  ==========  ==========
0.05        1.929       0.816
0.1         1.938       0.942
0.2         1.937       0.958
0.3         1.931       0.919
0.5         1.892       0.816
1.0         -0.018      0.540
==========  ==========  ==========

Q stays within 3 % of VDD up to 0.5 ns and falls through at 1 ns. The clock race bench takes this
dip as one of the cell's stimuli, both after a held phase with CLK low and after CLK has rested low
for 1 ns only, and the short low phase sets the cell's CLK max_transition of 0.758 ns (section 6.3).
The node n2 between the latch pull-down and its clocked foot charges from y only slowly through the
pull-down while CLK is low, and the lower it sits at the rising edge, the more charge the foot takes
from y before the NAND stack has pulled x down. With the sizes of the first layout, all at L = 0.15
um and a 1.0 um m1 precharge device, Q fell below VDD / 2 from 0.2 ns of slew at this corner (design
review, D2).

The case deck ``make case-share`` runs the extracted cell at ss, 1.60 V and 100 C. A first cycle
with A = B = 1 discharges x, m1 and m2, and A and B fall with the falling CLK. In the next high
phase A rises with B low, or A stays high through the precharge with B low. The same vectors run
on a copy of the netlist whose m1 precharge device has its gate tied to VPWR. The droop below is
VDD less the lowest v(x) while CLK is high, in the run of this release.

========================  ===================  ====================
Case                      m1 precharged (V)    precharge tied (V)
========================  ===================  ====================
A rises, B low            0.024                0.385
A held high, B low        0.023                0.036
========================  ===================  ====================

The 0.02 V common to all cases appears at the rising CLK edge, when y dips and pulls x down
through the gate capacitance of the latch stage. With m1 precharged, x returns to 1.60 V when A
rises. With the device tied off, m1 starts at -0.31 V (A and B falling couple it below ground)
and the rise of A takes x from 1.57 V to 1.22 V, a step of 0.35 V. The hand estimate
VDD C_m1 / (C_x + C_m1), with C_x = 3.5 fF and C_m1 = 1.5 fF from the extracted wiring (0.90 fF
on x, 0.45 fF on m1) and the junction and gate areas, gives 0.48 V. The estimate leaves out the
charge that the rising gate of A couples onto x and m1, and the threshold of the A device, which
stops m1 below x, so the simulated step is the smaller.

2.5 tspc_hs__dff_2 and tspc_hs__dff_4
-------------------------------------

The two flip-flops are tspc_hs__dff_1 with a stronger output inverter and a stronger second
n-latch stage, for loads of two and four times. The input inverter, the p-latch, the first
n-latch stage, the clock strap and the D and CLK pins are those of tspc_hs__dff_1, so the
dynamic nodes, the setup and the clock race of the three cells are nearly the same. The pins are
those of tspc_hs__dff_1.

The second n-latch stage and the output inverter use a taller n-row, from y 0.36 to 1.265
(0.905 um NMOS), with the poly contacts of x2 and y2 raised to y 1.455, and the output PMOS use
the full p-row to 3.00 (1.14 um). The pull-up of y2 has a second full-height finger (XMP7B,
1.14 um, L = 0.18 um), which shares the first supply column of the output stage. The sizes are
listed below against tspc_hs__dff_1, in um of total width.

==============  =====  ==========  ===========  ==============  ==============  ===========
Cell            Sites  Area (um2)  Transistors  Output NMOS     Output PMOS     XMN7, XMP7
==============  =====  ==========  ===========  ==============  ==============  ===========
tspc_hs__dff_1  17     27.173      26           2 x 0.72        2 x 0.875       0.72, 1.14
tspc_hs__dff_2  18     28.771      29           3 x 0.905       3 x 1.14        0.905, 2.28
tspc_hs__dff_4  20     31.968      33           5 x 0.905       5 x 1.14        0.905, 2.28
==============  =====  ==========  ===========  ==============  ==============  ===========

The output of tspc_hs__dff_2 is 1.9 times that of tspc_hs__dff_1, and that of tspc_hs__dff_4 is
3.1 times (NMOS) and 3.3 times (PMOS). A sixth output finger would need 0.24 um more than the
20 sites of sky130_fd_sc_hs__dfxtp_4, and a second finger of the y2 pull-down stack does not fit
beside the larger output stage, so the single 0.905 um stack drives five fingers in
tspc_hs__dff_4. Its Liberty tables give the drive that the cell has, and its loads scale by
four (section 4.1).

2.6 tspc_hs__dffr_1
-------------------

The flip-flop with reset is tspc_hs__dff_1 with an asynchronous active-low RESET_B, which sets
every dynamic node of both latch halves in either clock phase, and with CLK stopped. The input
inverter becomes a NAND of D and RESET_B, so that din is high in reset and pulls x1 low. A PMOS
gated by RESET_B holds y1 high. A local inverter makes rst, whose NMOS pulls x2 low, so that the
pull-up of y2 holds y2 high and Q low. None of these devices fights a device that the held
levels leave on. After RESET_B rises while CLK is high, x1 low keeps y1 high and x2 low until CLK
falls, so Q stays 0 until the next rising edge. After it rises while CLK is low, the p-latch
takes D and x2 low keeps y2 high until that edge.

The pins are those of tspc_hs__dff_1 with RESET_B after CLK: D, CLK, RESET_B, VGND, VNB, VPB,
VPWR, Q. The cell is 23 sites wide (36.763 um2, the area of sky130_fd_sc_hs__dfrtp_1) and holds
34 transistors. The core of tspc_hs__dff_1 is drawn at the right, with its second n-latch stage
and output moved 0.37 um right. From the left lie the RESET_B pin, the y1 pull-up, the reset
inverter and the NAND, whose PMOS are 0.875 um wide because a RESET_B poly strap runs above their
gates. The x2 pull-down is 0.42 um wide and shares the x2 diffusion inside the core, so that it
adds little load to x2, which lies on the path of the falling data edge. Two met1 wires inside
the cell carry rst to the x2 pull-down (y 0.385 to 0.615) and join the y1 pull-up to y1 (0.14 um
wide at y 2.405); the LEF lists them as obstructions. The dynamic nodes are as in tspc_hs__dff_1,
with y1 and x2 floating only while RESET_B is high.

Its Liberty has the clear arc from RESET_B to Q, the recovery and removal of a rising RESET_B
against the rising CLK, and the least width of a low RESET_B pulse (section 4.2). RESET_B enters
the same NAND as D, so its recovery lies within a few ps of the setup of a rising D and its
removal within a few ps of the hold. The values of the committed Liberty at its first
grid point (10 ps edges, 0.5 fF on Q) are listed below in ps.

======  ==============  ========  =======  =========================
Corner  RESET_B to Q    Recovery  Removal  Least low pulse of RESET_B
======  ==============  ========  =======  =========================
tt      188.9           192.2     -55.1    105.5
ss      282.8           289.8     -83.6    146.1
ff      136.8           135.2     -40.3    82.0
======  ==============  ========  =======  =========================

The case deck dffr_recovery (``make case-recovery``) releases RESET_B at the recovery time of the
corner's Liberty and 10 ps inside it, at ss and ff and 125 C, with D high.

The run of ``make case-recovery`` on this release gave the figures below (Q in V, 1.5 ns after
each edge). Both captures were right in every run, so Q never stayed 0 or stopped between the
rails, and Q stayed below 0.4 % of VDD from the release to the first edge.

======  ===================  ==================  ========  =======  ========
Corner  Supply, temperature  Release before CLK  Q before  Q first  Q second
======  ===================  ==================  ========  =======  ========
ss      1.60 V, 125 C        289.8 ps            0.0047    1.60     1.60
ss      1.60 V, 125 C        279.8 ps            0.0050    1.60     1.60
ff      1.95 V, 125 C        135.2 ps            0.0071    1.95     1.95
ff      1.95 V, 125 C        125.2 ps            0.0045    1.95     1.95
======  ===================  ==================  ========  =======  ========

The release times are the recovery of lib/ext/tspc_hs_ext__ss_100C_1v60.lib and
lib/ext/tspc_hs_ext__ff_n40C_1v95.lib at 10 ps edges, characterised at 100 C and -40 C, and 10 ps
less.

2.7 Pin access
--------------

In both latches D and CLK are vertical li1 strips from y 1.21 to 1.75, which hold mcon landings
on tracks 3 and 4 in N rows and on tracks 4 and 5 in FS rows. Q spans y 0.34 to 3.00 and holds
landings on tracks 1 to 7 in both orientations.

In tspc_hs__dff_1, D and CLK are drawn the same way, from y 1.21 to 1.75, D at the left edge and
CLK in the middle of the cell. Q spans y 0.34 to 2.66, below the clock strap, with landings on
tracks 1 to 6 in N rows and 2 to 7 in FS rows.

In tspc_hs__dff_2 and tspc_hs__dff_4, D and CLK are those of tspc_hs__dff_1, and Q spans the
output stage's contact column of the taller rows. In tspc_hs__dffr_1, RESET_B at the left edge and
CLK are drawn as D of tspc_hs__dff_1, and D is an li1 island between the two din columns of the
NAND, from y 1.44 to 2.16, with landings on tracks 4 and 5 in N rows and 3 and 4 in FS rows.

In tspc_hs__nand2_nlatch_1, A and CLK span y 0.84 to 1.46 and hold landings on tracks 2 and 3 in
N rows and on tracks 5 and 6 in FS rows. B spans y 1.21 to 3.00 and holds landings on tracks 3 to
7 in N rows and 1 to 5 in FS rows. Q is drawn as in the latches, with landings on tracks 1 to 7.
These counts come from the LEF coordinates. The access points that OpenROAD finds are given in
section 2.8.

2.8 Pin-access check
--------------------

``make pin-access`` places every cell of lef/ in a block of two rows, N below and FS above, with
the tracks of the platform's make_tracks.tcl and the routing layers met1 to met5 of its config.mk.
It runs the detailed router's ``pin_access`` with the flow's defaults and writes every access
point found (scripts/pin_access.tcl). scripts/pin_access_check.tcl then counts, for each signal
pin in each orientation, the distinct met1 tracks 1 to 7 that hold a point on li1 with a via up,
and fails a pin with fewer than two. It also fails when the point file is missing, empty, cut short
or garbled, when a cell of the LEF lacks an orientation, or when a point lies off its pin. The
result is reports/pin_access.txt.

Each FS instance uses a renamed copy of its cell's LEF. ODB keeps the access points of both
orientations of one master together, and its Tcl interface cannot tell them apart. The well
pins VNB and VPB are dropped when the LEF is read (ODB-0176), because the hs technology LEF has
no pwell or nwell layer, so only signal pins are judged.

The run of ``make pin-access`` on this release, with OpenROAD 26Q2, passed for all 23 signal pins
in both orientations. All 228 access points are on li1 with a via up to met1, and none is a
planar point. ODB's Tcl interface does not give the via itself, but mcon is the only cut between
li1 and met1. The tracks found are listed below.

=======================  =======  ============  ============
Cell                     Pin      Tracks in N   Tracks in FS
=======================  =======  ============  ============
tspc_hs__nlatch_1        D, CLK   3, 4          4, 5
tspc_hs__platch_1        D, CLK   3, 4          4, 5
tspc_hs__dff_1           D, CLK   3, 4          4, 5
tspc_hs__nand2_nlatch_1  A, CLK   2, 3          5, 6
tspc_hs__nand2_nlatch_1  B        5 to 7        1 to 3
tspc_hs__dff_1           Q        1, 2, 5, 6    2, 3, 6, 7
tspc_hs__dff_2           D, CLK   3, 4          4, 5
tspc_hs__dff_2           Q        1 to 7        1 to 7
tspc_hs__dff_4           D, CLK   3, 4          4, 5
tspc_hs__dff_4           Q        1, 2, 4 to 7  1 to 4, 6, 7
tspc_hs__dffr_1          RESET_B  3, 4          4, 5
tspc_hs__dffr_1          CLK      3, 4          4, 5
tspc_hs__dffr_1          D        4, 5          3, 4
tspc_hs__dffr_1          Q        1, 2, 5, 6    2, 3, 6, 7
the latches and nand2    Q        1 to 7        1 to 7
=======================  =======  ============  ============

With the defaults, ``pin_access`` tries the cheapest kinds of point first and stops searching a
pin once it holds three points that lie apart. B of tspc_hs__nand2_nlatch_1 therefore shows only
the tracks of its strip from y 1.75 to 3.00, although its lower shape lands tracks 3 and 4 in N
rows when more points are asked for (``-min_access_points 6``).

On two cores (``taskset -c 0,1``) ``make pin-access`` takes 2.6 to 3.7 s of wall time with the
redraw and the Magic views, of which OpenROAD takes 1.1 to 1.4 s and the checker 0.02 s.


3. Views and Build
==================

Each cell has a Tcl source that draws its layout by hand coordinates with the procedures of the
row template. The three flip-flops without reset draw their common front end, from the input
inverter to n-stage one, with shared procedures (tech/dff.tcl). tspc_hs__dff_2 and
tspc_hs__dff_4 also share their n-stage two and their output stage, which is drawn with the
cell's finger count. The views are made as listed below. Only sources, LEF, Liberty, Verilog and
short reports are committed.

=================================  ==================================================  =========
View                               Made by                                             Committed
=================================  ==================================================  =========
cells/CELL/CELL.tcl                layout source, hand coordinates                     yes
cells/CELL/CELL.mag                scripts/draw.tcl from the Tcl source                yes
cells/CELL/CELL.spice              schematic, written apart from the layout            yes
build/gds/CELL.gds                 Magic batch Tcl, scripts/views.tcl                  no
lef/CELL.lef                       Magic batch Tcl, compared with the rebuilt copy     yes
build/cdl/CELL.cdl                 Magic batch Tcl, an LVS netlist for users' flows    no
build/ext/CELL.spice               Magic batch Tcl, extraction with capacitance        no
build/extracted/CELL.spice         ``signoff extract``, the netlist that is simulated  no
build/kit/CELL.spice               scripts/kit.tcl, Magic extraction of a kit cell     no
lib/tspc_hs__CORNER.lib            scripts/characterise.tcl, the central cells         yes
lib/ext/tspc_hs_ext__CORNER.lib    scripts/characterise.tcl, the other cells           yes
lib/hs_subset__CORNER.lib          scripts/characterise.tcl (section 4.6), compared    yes
verilog/tspc_hs.v                  scripts/verilog.tcl from the central Liberty        yes
verilog/tspc_hs_ext.v              scripts/verilog.tcl from the other cells' Liberty   yes
verilog/hs_subset.v                scripts/verilog.tcl from the subset Liberty         yes
reports/second_simulation.txt      scripts/second_simulation.tcl (section 4.5)         yes
reports/hs_subset_compare.txt      scripts/second_simulation.tcl (section 4.6)         yes
reports/pin_access.txt             scripts/pin_access_check.tcl (section 2.8)          yes
block/central/                     RTL, constraints and flow settings (section 5.1)    yes
build/block/central/6_final.*      ``make block-central``, the routed block            no
reports/block_sta.txt              scripts/block_sta.tcl (section 5.2)                 yes
benches/NAME.tcl                   the margin benches and their checks (section 6)     yes
reports/clock_race.txt             benches/clock_race.tcl, make race (section 6.1)     yes
reports/retention.txt              benches/retention.tcl, make retention (6.4)         yes
reports/kit_compare.rst, .txt      benches/kit_compare.tcl, make compare (section 7)   yes
=================================  ==================================================  =========

The well pins VNB and VPB of every LEF are the pwell and nwell shapes of the layout, as Magic
writes them. The platform's merged hs LEF gives the kit's well pins as met1 stubs at the rails
instead, so that a block reads its cells with the platform's own technology LEF. That form was
tried on this release by rewriting the well pins of lef/tspc_hs__nlatch_1.lef into the
platform's stubs (0 to 0.25 um at each rail) and running the lef check of ``signoff run`` on it.
The check refused it with "PIN VNB is off its net's met1 at (0.125, 0.125); PIN VPB is off its
net's met1 at (0.125, 3.205)", because the stubs lie on the met1 of VGND and VPWR, which the
layout joins to other nets. The well layers are therefore kept, and the central block keeps its
copy of the technology LEF with the nwell and pwell layers added (section 5.1).

The make targets are listed below.

================  ===================================================================================
Target            Does
================  ===================================================================================
all               the views, the Liberty of every cell at every corner and the Verilog models
                  (the default)
draw              redraws every layout into build/mag and fails where it differs from the committed one
redraw            writes the layouts into cells/ after a change to their Tcl sources
views             GDS, LEF, CDL and extraction of every cell
lef               copies the rebuilt LEF into lef/
kit               Magic extractions of the kit flops and the hs subset into build/kit
extract           the netlists of ``signoff extract`` for every cell
lib               Liberty of the central cells and the hs subset at tt, ss and ff, and their Verilog
lib-ext           Liberty and Verilog of the other tspc_hs cells at tt, ss and ff
take-lib          copies the rebuilt Liberty and Verilog into lib/ and verilog/
kitlib            the kit flops characterised at tt into build/kitlib (section 4.5)
second            both comparisons with the kit's tt Liberty (sections 4.5 and 4.6)
pin-access        the pin-access check of section 2.8
block-central     the central block through the flow on the sky130hs platform (section 5.1)
block-sta         parasitics and STA of the routed central block at tt, ss and ff (section 5.2)
max-transition    the CLK max_transition of lib/tspc_hs__*.lib against the clock race report
                  (section 6.3)
race              the clock race bench at every corner at -40 and 125 C, and its report (section 6.1)
race-check        the clock race runs of the last central ``signoff run`` against the committed
                  report (race-check-full: those of the full configuration)
retention         the retention bench at every corner at 125 C, and its report (section 6.4)
retention-check   the retention runs of the last central ``signoff run`` against the committed
                  report (retention-check-full: those of the full configuration)
compare           the kit comparison bench at tt, ss and ff, and its report (section 7)
compare-check     the kit comparison runs of the last central ``signoff run`` against the committed
                  report (compare-check-full: those of the full configuration)
test              test-central, then test-full
test-central      lib and kitlib, the tcltest suite, max-transition, pin-access, block-central,
                  block-sta, ``signoff run signoff/central.toml``, race-check, retention-check and
                  compare-check
test-full         lib-ext, max-transition, ``signoff run signoff/tspc_hs.toml``, race-check-full,
                  retention-check-full and compare-check-full
case-race         the second-review case deck of the clock race (design review S1), on the netlists
                  of a ``signoff run``
case-share        the charge-sharing case deck of tspc_hs__nand2_nlatch_1 (section 2.4)
case-glitch       the rising-edge dip of Q in tspc_hs__nand2_nlatch_1 (section 2.4)
case-hold         the case deck of a stored 1 of tspc_hs__dff_1 with CLK stopped low (design review D1)
case-leak         on and off current of a pfet_01v8 at three lengths (section 6.6)
case-precharged   the study of a flip-flop with a precharged middle stage (section 7)
case-recovery     the release of RESET_B of tspc_hs__dffr_1 at its recovery time (section 2.6)
================  ===================================================================================


4. Characterisation
===================

scripts/characterise.tcl drives ngspice 45 on the netlists that ``signoff extract`` writes, or on
the kit netlists of the hs subset (section 4.6), with the models of the corner's section of
libs.tech/combined/sky130.lib.spice, and writes one Liberty file for each corner. The corners
follow the kit's hs Liberty naming.

======  =======  =======  ===============  ==============================
Corner  Process  VDD (V)  Temperature (C)  File of the central cells
======  =======  =======  ===============  ==============================
tt      tt       1.80     25               lib/tspc_hs__tt_025C_1v80.lib
ss      ss       1.60     100              lib/tspc_hs__ss_100C_1v60.lib
ff      ff       1.95     -40              lib/tspc_hs__ff_n40C_1v95.lib
======  =======  =======  ===============  ==============================

The other cells are in lib/ext/tspc_hs_ext__CORNER.lib with the same corner names, and their
Verilog models in verilog/tspc_hs_ext.v. The central configuration of the sign-off reads only the
central cells' files, because its liberty check fails a cell of a file that the configuration
does not list, so the library is split in two files at each corner. The second file lies in a
folder of its own, because the central configuration compares every ``lib/*.lib`` with its rebuilt
copy before CI has characterised the other cells. A block reads both files.

Thresholds are those of the kit: delays from 50 % to 50 %, slews from 20 % to 80 %, with
straight input ramps. The tables and their indices are listed below.

===================  ============================================  ==============================================
Table                Index 1                                       Index 2
===================  ============================================  ==============================================
delay, slew, energy  input slew 0.01, 0.04, 0.15, 0.5 and 1.5 ns   load 0.0005, 0.002, 0.007, 0.02 and 0.06 pF
setup, hold          data slew 0.01, 0.15 and 1.5 ns               clock slew 0.01, 0.1 and 0.5 ns
input energy         input slew as above
===================  ============================================  ==============================================

The load axis of an hs subset cell is this one multiplied by a factor for its drive, from 1
(nor2_1, xor2_1, a21oi_1) to 14 (clkbuf_8, up to 0.84 pF). Where the delay of an arc bends sharply along the slew axis, two slews are added at the
geometric middles of the intervals about the bend, and the arc's delay, slew and energy tables
all take them. A bend is sharp when a middle point departs from the line through its neighbours
by more than 0.1 of its delay plus a quarter of its slew and 2 ps, at any load. In this release
the points 0.274 and 0.866 ns were added to the CLK to Q rise of tspc_hs__dff_1 and
tspc_hs__nlatch_1 and the CLK to Q fall of tspc_hs__platch_1 at tt, and to the latter at ss.
Along the load axis no delay or slew table bends by more than 0.034.

4.1 Method
----------

Each cell and corner is split into jobs of about 600 transients, and each job is one tclsh
worker that drives one ngspice session over a pipe in its own folder under build/char, with one
thread. The session loads the models once and then runs every transient of its tables by
altering the PWL sources and the load and calling tran. It reads the parameter and continuous
model files of the corner's section and leaves out the section's legacy discrete models (RF
devices, vpp capacitors, SONOS and SRAM cells), which no cell here uses. In a throwaway deck of
one kit inverter and one tie cell, ngspice took 10.6 s with the whole tt section and 0.4 s with
its parameter and continuous files, with the same inverter delay to 0.1 ps. Both
Liberty files of the central cells came out byte for byte the same with the whole section and
with its continuous part alone. A transient
starts from the input levels of its sequence, applies each change that leads up to the
measurement 1 ns apart (longer for heavy loads) with 50 ps edges, and then the measured change.
The options are gear integration, reltol 1e-3, trtol 0.05 and a largest step of 40 ps. In a
throwaway run at one point (tspc_hs__nlatch_1 at ss, CLK to Q rising, 40 ps of slew, 0.5 fF)
they put the delay and the slew within 1.3 ps of a run with a 1 ps step, where a trtol of
0.15 left the slew 2.3 ps off.
Where a table has several side states, such as the clock-to-Q fall of
tspc_hs__nand2_nlatch_1 from A = 0, B = 0 or both, it keeps the slowest.

A fast gate under a slow input edge crosses its middle threshold before the input does, so the
output crossings are sought from the start of the input ramp, and such a delay is negative.

Output internal energy is the energy from VPWR over the measured edge, less the load's C VDD^2
on a rising output. Input energy is the same over an edge that leaves Q where it is, averaged
over the listed states. Each sequence enters a held phase through a clock edge and never starts
in one, because the DC operating point of a held phase can leave a dynamic node between the
rails. In the first ff characterisation, whose D edges of tspc_hs__nlatch_1 started with CLK
low, Q sat at 0.81 V and drew 27 uA, and the D energy came out at 76 fJ where the arcs check of
``signoff run`` measured 16 to 25 fJ. Pin capacitance is the charge from the input source over
such an edge, at 0.04 ns of slew, over VDD. For the gates of the hs subset the charge is taken
over an edge that switches the output instead, because a gate input sees the Miller charge of
its output. In a first characterisation of the subset that took the charge over quiet edges, the
NAND2, NOR2 and A21OI inputs came out 11 to 33 % below the kit's figures. Over switching edges
every subset input lies within 8 % of them (section 4.6).

Leakage is the mean power from VPWR over the second half of a 100 ms idle run in each input
state. A dynamic node settles to its leakage balance only after tens of ms, so a run of a few ns
reads the tail of the last edge instead. A state in which a latch holds can store either value,
so it is run with each, and its leakage is the mean over the runs whose outputs keep their level
to the end of the idle run. A run in which an output flips ends at the DC point of another state.
Where every run flips, the mean over 20 to 50 ns after the last edge of the first run, the end of
the longest phase at a 10 MHz clock, is taken instead. The arcs check of ``signoff run`` takes
the DC operating point of each state that keeps its value, and it found the leakage of
tspc_hs__nlatch_1 and tspc_hs__dff_1 with D high and CLK low at ss 1.8 times lower than its own
while this characteriser ran only the stored 1, which the new layouts lose at DC. With CLK held high and A = B = 0, node x
of tspc_hs__nand2_nlatch_1 leaks to mid-rail while Q stays low, and the latch stage then draws
21 uW at tt (22 uW with B high). The cell's leakage figure of 6.7 uW at tt is dominated by those
states. The retention bench (section 6.4) shows that x holds for longer than 5 us at 125 C at
every corner, so this drift takes far longer than any clock phase that the retention row
allows.

4.2 Setup and hold
------------------

A constraint is found by bisection of the time between the data change and the clock change,
from a bracket that is widened from the value of the neighbouring table point. The search stops
at 1 ps, with at most 8 widenings and 12 bisection steps. Each run starts with one full clock
cycle in the start state of its sequence, so that every dynamic node has its level of steady
clocking when the measured phase begins, and the characteriser fails a constraint sequence that
lacks that cycle. The pass criteria at the end of the run, 2 ns after its last edge, are listed
below.

==============================  ========================================================================
Constraint                      Pass criterion
==============================  ========================================================================
flip-flop setup                 Q reaches its new level with a clock-to-Q at most 10 % over the value
                                with the data change 1.5 ns away
latch setup (closing edge)      Q reaches its new level and keeps it after the closing edge, with a
                                D-to-Q delay at most 10 % over its value far from the edge
hold, Q unchanged at the edge   Q keeps its level and moves by at most 10 % of VDD beyond its move with
                                the data change 1.5 ns away
hold, Q switching at the edge   Q reaches the level taken at the edge, with a clock-to-Q at most 10 %
                                over its value with the data change far away
==============================  ========================================================================

Each hold is the largest over both start states. The state in which Q switches at the edge was
added after the arcs check of ``signoff run`` found that the hold of tspc_hs__dff_1 at ss,
measured with Q unchanged only, let the flip-flop capture the wrong value from Q = 1. The hold
of a rising A or B of tspc_hs__nand2_nlatch_1 at the closing edge is likewise the larger of two
start states: after a cycle that stored 0, and after one that stored A&B = 1 with the pin falling
while CLK is low. In the second, y falls at the rising CLK and pulls the precharged x down, so the
NAND stack takes a rising pin earlier. Each run
lasts 2 ns after its last edge, because a stage near its limit resolves slowly. The move beyond
the undisturbed one is counted because Q of tspc_hs__nand2_nlatch_1 dips at every rising CLK by
itself, with A = B = 1, most at ss with 10 ps clock edges, where it falls below VDD/2 with
0.5 fF on Q. No committed deck measures the dip at ss. In a throwaway run of the characteriser's
sequences at ss, after a cycle with A = B = 1 and with both CLK edges of 10 ps, Q fell to 0.67 to
0.73 V with 0.5 fF and to 1.20 to 1.23 V with 4 fF, for low phases of 0.5 to 5 ns.

A data edge that meets these criteria can still leave a storage node between the rails. No TSPC
stage regenerates, so leakage carries that node across the threshold of the next stage later in
the phase, and Q flips. In a throwaway run of the characteriser's hold sequence of
tspc_hs__dff_1 at tt, with D rising 44.5 ps before the rising CLK (the previous release's hold
moved by its 5 % allowance), 10 ps edges and 4 fF on Q, x1 stood at 0.71 V 0.5 ns after the edge
and Q crossed VDD/2 6.3 ns after it. Every
setup, hold, recovery and removal is therefore also run with the clock held after its edge for
the longest phase that the library allows, half a period at the lowest clock of
reports/retention.txt and never less than 50 ns (90.08 ns in this release, section 6.4). A
flip-flop is held through the following phase as well, and so is tspc_hs__nand2_nlatch_1 after
its opening edge, so that Q is judged up to the next edge at which the cell takes new data. Q
must lie within 10 % of VDD of its level at the end of each phase. Where it does not, the value
is moved up from the one that met the criteria above, by a bracket widened from 8 ps and a
bisection to 1 ps. ``make lib`` and ``make lib-ext`` read the phase from the retention report,
so the Liberty is built again whenever that report changes.

The held runs take steps of up to 1 ns, because only leakage moves the nodes over most of the
phase. In throwaway bisections of the held-phase edge to 0.25 ps at four table points
(tspc_hs__dff_1 at tt with 10 ps edges and at ss with 0.15 ns of data and 0.1 ns of clock slew,
tspc_hs__nlatch_1 at tt and tspc_hs__platch_1 at ss), steps of 1 ns and of 40 ps gave the same
edge. tests/held_phase.test holds the committed hold of a rising D of tspc_hs__dff_1 at tt to it:
with 40 ps steps it keeps Q through both phases and 1 ps earlier it does not. The same file runs
each kind of table that lost Q before, at the committed value moved by the 5 % or 2 ps that the
Liberty may be off, with 40 ps steps and 4 fF on Q. A throwaway run of every start state of every
setup, hold, recovery and removal table of the seven cells in the same way, at three grid points
(10 ps data and clock slew, 0.15 and 0.1 ns, 1.5 and 0.5 ns) at tt, ss and ff, kept Q through
every held phase in all 414 runs with the Liberty of this release.

Against the Liberty of the previous release, the full clock cycle moved the setups of a rising
A or B of tspc_hs__nand2_nlatch_1 up by 3 to 19 ps at ff, 9 to 48 ps at tt and 19 to 68 ps at
ss, most at 1.5 ns of data slew: in steady clocking the rising CLK lifts the floating x of that
cell, so the NAND stack takes longer to pull it down before the closing edge. Its holds of a
rising A or B, now the larger over the two start states above, moved by +5 to +27 ps at ff, +2
to +8 ps at tt and -4 to 0 ps at ss. The tables of tspc_hs__nlatch_1 and tspc_hs__platch_1
moved by up to 1 ps either way, within the search's resolution. The runs of the flip-flops
already started with a full cycle, and their tables moved only with the held phase of 90.08 ns
(section 6.1), by 1 ps at one point: the hold of a falling D of tspc_hs__dff_1 at tt with 10 ps of
data and 0.5 ns of clock slew.

The recovery of RESET_B of tspc_hs__dffr_1 is searched as a setup of a rising RESET_B with D high,
which passes when Q rises at the clock edge, and its removal as a hold, which passes when Q stays
0. The least width of a low RESET_B pulse is a bisection of the width between the 50 % points of
its two edges, at each of the three data slews, with the same steps. A run passes when Q, high
before the pulse, ends below 10 % of VDD 2 ns after it and still lies there a held phase after
it, with the clock held. The largest over CLK low and CLK high is
kept, and the result is a min_pulse_width group of RESET_B with a fall_constraint table over the
slew of RESET_B.

tspc_hs__nand2_nlatch_1 has four constraints on each of A and B. The setup_rising and hold_rising
fall constraints bound a falling A or B around the rising CLK, and the setup_falling and
hold_falling rise constraints bound a rising one around the closing edge. A falling A or B later
in the high phase is outside every table, because the rule of the evaluation inputs forbids it.

4.3 Verilog models
------------------

scripts/verilog.tcl writes verilog/tspc_hs.v from the three Liberty files. Each cell is a
behavioural latch or register with the function of its Liberty, and its specify block takes each
delay and limit from the middle grid point of the tt table, moved into the range that the tt, ss
and ff tables share where it lies outside. Where the three ranges share no part, the tt value is
kept, because it lies inside all of them together, and its line says so. In this release that
holds for four limits of tspc_hs__nand2_nlatch_1: the setups of a falling A and B against the
rising CLK and the holds of a rising A and B against the falling CLK, whose ff tables lie above
those of ss. At 1.5 ns of data slew the setup of a falling A is +38 to +45 ps at ff and -104 to
-375 ps at tt and ss, and that of a falling B +4 to +31 ps and -137 to -371 ps. The liberty check
of ``signoff run`` accepts these lines. In tspc_hs__nand2_nlatch_1, which names A and B in the
Liberty attribute evaluation_inputs, a fall of A or B while CLK is high makes Q unknown until the
latch opens again.

4.4 Figures and run time
------------------------

The figures below are read from the committed Liberty of this release by ``tclsh
scripts/figures.tcl -table`` at one point: 0.04 ns of input slew and 7 fF of load for delays, and 0.15 ns of data slew and
0.1 ns of clock slew for setup and hold, each the largest over the cell's setup or hold tables
and their rise and fall constraints. Delays and constraints are in ps, capacitance in fF and
leakage (the cell's mean over its states) in nW.

=======================  ======  ==========  ==========  =====  ======  ======  ======  =======
Cell                     Corner  CLK-Q rise  CLK-Q fall  Setup  Hold    C(D)    C(CLK)  Leakage
=======================  ======  ==========  ==========  =====  ======  ======  ======  =======
tspc_hs__dff_1           tt      102         135         195    -96     5.50    7.85    1263
tspc_hs__nand2_nlatch_1  tt      225         140         145    170     0.87    5.45    6683
tspc_hs__nlatch_1        tt      110         149         182    -121    2.64    1.94    1238
tspc_hs__platch_1        tt      190         140         209    -113    2.64    2.88    42
tspc_hs__dff_2           tt      104         133         202    -96     5.49    8.06    25796
tspc_hs__dff_4           tt      124         149         199    -96     5.49    8.06    42966
tspc_hs__dffr_1          tt      102         140         232    -114    5.04    7.94    632
tspc_hs__dff_1           ss      151         201         258    -128    5.41    7.75    9.73
tspc_hs__nand2_nlatch_1  ss      342         207         214    234     0.86    5.34    60.4
tspc_hs__nlatch_1        ss      158         226         259    -153    2.60    1.88    3.97
tspc_hs__platch_1        ss      266         199         269    -149    2.60    2.85    4.4
tspc_hs__dff_2           ss      155         198         265    -128    5.41    7.95    12.5
tspc_hs__dff_4           ss      188         222         262    -128    5.41    7.95    17.2
tspc_hs__dffr_1          ss      151         209         310    -154    4.95    7.84    10.7
tspc_hs__dff_1           ff      77          96          158    -71     5.58    7.94    21.2
tspc_hs__nand2_nlatch_1  ff      164         104         102    131     0.88    5.54    10595
tspc_hs__nlatch_1        ff      87          103         135    -96     2.68    1.99    10.5
tspc_hs__platch_1        ff      150         105         171    -84     2.67    2.89    151
tspc_hs__dff_2           ff      77          94          163    -71     5.58    8.15    26435
tspc_hs__dff_4           ff      91          106         162    -70     5.58    8.15    44129
tspc_hs__dffr_1          ff      77          98          186    -84     5.11    8.02    10.8
=======================  ======  ==========  ==========  =====  ======  ======  ======  =======

For tspc_hs__platch_1 the clock-to-Q arc is from the falling CLK, and the columns give the rise
and fall of Q. For tspc_hs__nand2_nlatch_1, C(D) is the capacitance of A. The comparison with the
kit's cells at equal edges and loads is in section 7.

The leakage of a state is the DC balance that its dynamic nodes reach with CLK stopped (section
4.1). With the pull-ups next to nodes that float low now longer (section 6.6), the off PMOS no
longer outweigh the off NMOS by orders of magnitude, so in some states a floating node settles
near mid-rail after the 100 ms idle run and the stage that it drives then draws current. At tt
these states are D high with CLK low in tspc_hs__nlatch_1 (5.0 uW) and tspc_hs__dff_1 (5.0 uW),
D low with CLK high in tspc_hs__platch_1 (0.17 uW), and every held state of
tspc_hs__nand2_nlatch_1 (2.6 uW with CLK low, 21 and 22 uW with CLK high and A low), while the
other states draw about 1 nW or less. In tspc_hs__dff_2 and tspc_hs__dff_4 the second pull-up
of y2 moves that balance of D high with CLK low further up, and the larger output inverter draws
103 and 172 uW at tt (tspc_hs__dffr_1: 5.05 uW, as tspc_hs__dff_1; design review E7). The previous
release, with every such pull-up at 0.15 um,
gave 0.8 to 0.95 nW at tt for the latches and the flip-flop. A stopped clock loses these cells'
state anyway (section 6.4), so a block must keep CLK running at 10 MHz or more. The kit
comparison (section 7) gives the leakage over the first 50 ns after the clock stops, the longest
phase that a cell holds at 10 MHz, which is 0.6 to 4.2 nW at tt.

``make lib`` characterises the four cells at the three corners in 27 jobs, and the hs subset in
33 jobs. In one run of ``make lib lib-ext kitlib JOBS=8`` on this release, on the build machine's
8 cores, the central cells took 215 s, the subset 30 s, the other three cells 383 s and the two
kit flops 86 s. A throwaway run of the characteriser of two releases ago, without the held runs
and the second start state of the holds of tspc_hs__nand2_nlatch_1 (section 4.2), took 105 s for
the central cells on the same machine. Runs there vary: the other three cells, whose runs did not
change, took 300 s in the run of the previous release. ``make lib-ext``
characterises the other three cells in the same way into lib/ext; tspc_hs__dffr_1 adds the clear
arc, recovery, removal and the pulse width of RESET_B. The runs on two cores are given in section 5.3.

4.5 Second simulation
---------------------

The same characteriser runs at tt on Magic's extractions of sky130_fd_sc_hs__dfxtp_1 and
sky130_fd_sc_hs__dlxtp_1 from the kit GDS (``make kitlib``), and scripts/second_simulation.tcl
compares clock-to-Q, setup and hold with the kit's own tt Liberty at three points of each table
(reports/second_simulation.txt). In the two-core CI run of section 5.3 the two kit flops took
103 s.
Their constraint runs hold the phase of section 4.2 as well. Both flops are static, and the held
runs left every value of reports/second_simulation.txt as it was. The full clock cycle at the
start of each constraint run (section 4.2) moved the setups and holds of dlxtp_1 by up to 1.6 ps.

Clock-to-Q agrees within 11 % at all twelve points, most within 4 %, and the setup of dfxtp_1
within 13 % at five of its six points. The holds of both cells and the setup of dlxtp_1 do not
agree within 15 %. The kit's latch setup is 46 to 112 ps longer at five of its six points, and
its holds differ from this characteriser's by 16 to 127 ps, at eight of the twelve points on
the safe side. This characteriser finds the edge of function, which the arcs check of
``signoff run`` confirms on the central cells, while the kit's constraints carry margin or
another definition. These comparisons stay in the tcltest suite as listed misses.

The comparison catches a factor of 2 on clock-to-Q and an exchange of the setup's rise and fall
tables. It misses an exchange of the clock-to-Q rise and fall tables of dfxtp_1, which lie
within 15 % of each other at the three points.


4.6 hs subset
-------------

The central block uses eleven cells of sky130_fd_sc_hs, listed below. This machine has no SPICE
netlist and no ss Liberty of them, so scripts/kit.tcl (``make kit``) extracts each from the
kit's GDS with the settings of ``signoff extract``, with its ports in the LEF's order, and the
characteriser writes lib/hs_subset__tt_025C_1v80.lib, lib/hs_subset__ss_100C_1v60.lib and
lib/hs_subset__ff_n40C_1v95.lib from those netlists, and scripts/verilog.tcl
verilog/hs_subset.v. The inside of these cells is the kit's layout, which is taken as right, as
any block LVS takes it. Each has a cell entry in the sign-off configuration with its netlist as
schematic, no layout and the kit's LEF, so the logic, liberty and arcs checks judge it like a
tspc_hs cell.

==========  ===========================  =====================  ============
Cell        Function                     Use in the block       Load factor
==========  ===========================  =====================  ============
inv_1       Y = !A                       logic                  2
inv_2       Y = !A                       local inversion        4
nand2_1     Y = !(A&B)                   logic                  2
nor2_1      Y = !(A|B)                   logic                  1
xor2_1      X = A^B                      sum                    1
a21oi_1     Y = !((A1&A2)|B1)            carry                  1
buf_2       X = A                        port buffers           4
buf_4       X = A                        resizer buffers        8
clkbuf_4    X = A                        clock tree             8
clkbuf_8    X = A                        clock tree             14
conb_1      HI = 1, LO = 0               tie cells              1
==========  ===========================  =====================  ============

The sequences of these cells follow from their functions. Each input gets one arc to each output
over the levels of the other inputs that let it through, and the table keeps the slowest of
them. Where those levels give both senses, as in xor2_1, each level is an arc of its own with a
when condition, as in the kit's Liberty. Leakage is given for every input state.

scripts/second_simulation.tcl (``make second``) compares every delay and transition table of the
subset at tt with the kit's tt Liberty at three points, (0.04, 0.15 and 0.5 ns of input slew at
the second, third and fourth load of the cell's axis), and every input capacitance. Where this
Liberty has one arc and the kit's splits it by when conditions, the larger kit value is taken.
In the run of this release 208 of the 219 rows agree within 15 % (reports/hs_subset_compare.txt).
The misses are the rising output of nor2_1 at the two smaller points (16 to 21 % slower here),
the rise transition of clkbuf_8 at the two larger points (18 and 19 % faster here) and one
point of the inv_1 rise delay (17 % slower here). Every falling output and every capacitance
agrees within 8 %. These three cells stay in the tcltest suite as listed misses. The comparison
does not find which side of these differences is nearer the silicon.


5. Sign-off
===========

``signoff run signoff/central.toml`` is the sign-off of the central cells. Only a last line of
SIGNOFF PASS is signed off. The configuration lists all four central cells, names
sky130_fd_sc_hs__inv_1, sky130_fd_sc_hs__dfxtp_1 and sky130_fd_sc_hs__fill_1 as neighbours for
the abutment check, and carries the two entries of the planted storage-node fault. Every item
that fails because its part is not built yet stands in signoff/pending with its reason, and CI
prints that list.

The configuration names the committed Liberty of each corner (tt, ss and ff) and the Verilog
models, and sets the precharge key of tspc_hs__nand2_nlatch_1 to !CLK, so that its logic check
lets A and B only rise while CLK is high. No legal key is set, because every input vector of the
cell is allowed. Its three benches, clock_race, retention and kit_compare, are commands that
``signoff run`` runs on the extracted netlists at every corner and temperature of their rows
(sections 6 and 7). The kit_compare bench prints dff_dq_ratio and dff_energy_ratio for the locked
rows dff_speed and dff_energy, and both are met at every corner (section 7).

The planted fault is tests/faults/cut_dff_storage_node.patch. It deletes the poly contact that
joins y1, the output of the p-latch in tspc_hs__dff_1, to the gates of the first n-latch stage.
The entry with fails = "lvs" must turn the lvs item of the flip-flop from pass to fail, and the
entry with fails = "logic" its logic item. Both pass.

``signoff run signoff/tspc_hs.toml`` is the sign-off of the whole library. It includes the
locked limits of the full library, which add the rows of the bus recovery and coupling benches
and the area goals of the other cells to those of the central configuration, and lists all seven
cells with both Liberty files of each corner, both Verilog files, the hs subset and the two
entries of the planted fault. Its clock_race and retention benches run the three cells that
central.toml does not hold, because central.toml benches the central cells on the same netlists
in the same CI run. Its kit_compare bench runs the four flip-flops, each at loads of 4 and 20 fF
times its drive, and prints dff_dq_ratio as the worst of the four and dff_energy_ratio of
tspc_hs__dff_1. CI runs it only after central.toml has passed. Its verdict is SIGNOFF OPEN while
the latch3t_1 and precharge_inv_1 cells, the bus recovery and coupling benches and the proof
block are not built; their rows are in signoff/pending.

5.1 Central block
-----------------

block/central holds a pipelined 4-bit adder whose tspc_hs cells are instantiated by hand. Four
tspc_hs__dff_1 register the operand a. Eight tspc_hs__platch_1 hold a and b while CLK is high, so
the four tspc_hs__nand2_nlatch_1 of the generate stage see A and B change only while CLK is low.
Four tspc_hs__nlatch_1 hold the propagate terms and four more p-latches take the sum. The carry
chain, the sum and a parity output are ordinary logic that synthesis maps onto the hs subset.

``make block-central`` runs the flow on the sky130hs platform with the tspc_hs LEF, Liberty and
GDS added, under build/block/central. DONT_USE names every kit cell outside the subset, the tap
cell and four fill cells, derived from the kit's LEF and Liberty on each run. The clock tree uses
clkbuf_4 and clkbuf_8 only. The clock period of 10 ns leaves every path with slack, and every
repair step that the flow allows to skip is skipped. The detailed router stops after at most 20
iterations, with a fixed seed. After routing, the build reads the DEF and stops, naming the
cell, when the block holds any kit cell outside that list or a central cell lacks an instance in
an N row or in an FS row.

The flow reads two platform files from copies written under build/block/central/platform. The
hs tech LEF has no nwell or pwell layer, so OpenROAD would drop the VNB and VPB pin shapes of the
tspc_hs LEF (ODB-0176). The copy adds the two layers as the sky130hd tech LEF defines them.
KLayout 0.30 ignores the routing, pin and via options of the platform's KLayout tech file under
their old names and writes the block's routing on numbered layers of its own, which leaves
every net open in the routed check. The copy gives the options under their current names.

The figures below come from the ``make block-central`` run of ``.ci/run`` on a fresh clone of
this release, NUM_CORES = 2, on the build machine's 8 cores while other runs went on.

============================  ================================================================
Figure                        Value
============================  ================================================================
tspc_hs instances             24 (4 dff_1, 12 platch_1, 4 nand2_nlatch_1, 4 nlatch_1)
hs subset instances           34 (10 xor2_1, 3 a21oi_1, 3 inv_1, 1 inv_2, 14 buf_2, 3 clkbuf_4)
tap and fill cells            12 and 87
core                          36.96 um by 33.30 um, 10 rows
utilisation                   59 %
flow                          134 s, detailed routing with no violation after 3 iterations
rows                          dff_1 1 N and 3 FS, nand2_nlatch_1 1 and 3, nlatch_1 2 and 2,
                              platch_1 6 and 6
============================  ================================================================

``signoff run`` judges the routed block with its routed check: every central cell as now drawn,
and DRC and LVS of the whole block (7 of 7 items passed, 554 devices matched in the run of
this release).

5.2 Block STA
-------------

``make block-sta`` extracts the routed block's parasitics with OpenRCX and the platform's RC
rules, runs OpenSTA at tt, ss and ff with the tspc_hs and hs subset Liberty of each corner, and
judges its output with scripts/block_sta.tcl. The judge fails on a negative setup or hold slack,
on a latch input that borrows more time than it may, and on a CLK transition at any tspc_hs cell
above that cell's CLK max_transition. One extraction serves every corner, because the platform
has RC rules for one corner only. The figures of the run of this release are listed below
(reports/block_sta.txt).

======  ===========  ===========  ==========  ==============  =================
Corner  Setup slack  Hold slack   Borrowing   Borrow margin   CLK transition
======  ===========  ===========  ==========  ==============  =================
tt      0.000 ns     0.189 ns     8 inputs    4.89 ns         0.134 ns (0.758)
ss      0.000 ns     0.278 ns     8 inputs    4.86 ns         0.179 ns (0.758)
ff      0.000 ns     0.141 ns     8 inputs    4.91 ns         0.119 ns (0.758)
======  ===========  ===========  ==========  ==============  =================

OpenSTA takes tspc_hs__nand2_nlatch_1 for a latch that is open while CLK is low and closes at
the rising edge, because the setup of a falling A or B is a setup_rising arc. A and B then
arrive while it takes the latch to be open, borrow time and show a slack of 0, which sets the
worst setup slack of the block. Their margin is the borrow still allowed, which ends at the
rising edge less the setup, so the judge reports it apart. In a throwaway OpenSTA run on the
same files at tt, the least setup slack of any other endpoint was 2.18 ns, at the parity
output.

The CLK transition was compared with a hand lookup at one pin in the run of the previous
release, which gave 0.102 ns at tt. b_latch_1/CLK sits on a
clkbuf_4 net with 42.6 fF of pins and 7.9 fF of wire at tt, and the clkbuf_4 rise transition of
lib/hs_subset__tt_025C_1v80.lib at 0.0325 ns of input slew and 50.5 fF reads 0.104 ns, where
OpenSTA reports 0.102 ns at the pin.


5.3 CI run time
---------------

``.ci/run`` was run on a fresh clone of commit a24d73b of this release, in an empty folder with an
empty HOME, under ``taskset -c 0,1``, so that every job count follows the two cores (JOBS = 2,
NUM_CORES = 2). For its first 33 minutes another CI run used the machine's other six cores. It
passed in 5052 s (84 min 12 s), which is 24 minutes over the 60 minutes that the plan gives CI on
two cores. The steps, read from the times at which each wrote its last file, are listed below
against the plan's budget.

===============================================  =========  =========================
Step                                             Run (s)    Budget (min)
===============================================  =========  =========================
installs, views, kit netlists, extraction        19         3
characterisation, central cells, three corners   661        9, with the hs subset
characterisation, hs subset, three corners       73
kit flops at tt (``make kitlib``)                103
tcltest suite, max-transition, pin access        302        2
central block and its STA                        160        3
``signoff run signoff/central.toml`` and checks  1096       8
characterisation, other cells (``lib-ext``)      1100       6
``signoff run signoff/tspc_hs.toml`` and checks  1537       20
proof block                                      not built  5
===============================================  =========  =========================

Both sign-off runs spend most of their time in logic, arcs and spec, which ran in parallel on the
two cores: 829, 876 and 1051 s in central.toml, and 995, 1092 and 1469 s in tspc_hs.toml. The
kit comparison bench of the full configuration takes about 9 minutes a corner on one core, for
its four flip-flop pairs. The held runs of the constraint searches (section 4.2) made the two
characterisations of the tspc_hs cells about half as long again as in the previous release's
run of this kind (429 and 716 s). The same commit passed ``.ci/run`` in 43 min on the six other
cores (``taskset -c 2-7``). The budget of two cores is open in the pending list
(plan:ci_budget). The two-core run was not repeated after the full clock cycle and the second
start state of the constraint runs (section 4.2) and the third nand2 race stimulus (section 6.1).
On all 8 cores, with another CI run beside it, ``make test`` of commit 1c458ce took 2834 s,
against 2175 s for commit 03eb683 before those changes, so the two-core run is likely longer than
84 min now.


6. Margins
==========

Two benches judge the dynamic nodes of every cell. The clock race bench finds the largest
CLK slew at which the cells still hold, and the retention bench finds the lowest clock frequency
at which every dynamic node still holds its value. Both are commands of the sign-off
configuration (``[[bench]]`` entries clock_race and retention), so ``signoff run`` runs them on
the extracted netlists at every corner and temperature of their rows. ``make race`` and ``make
retention`` run the same code outside sign-off on build/extracted and write reports/clock_race.txt
and reports/retention.txt. Each run is one ngspice session that loads the models once and runs
every transient with alter and tran.

6.1 Clock race
--------------

A p-latch that drives an n-latch directly is transparent while CLK is low and the n-latch while
CLK is high, so on a slow falling edge both conduct for a while and new data can pass the pair.
The bench searches the largest 20 to 80 % slew of a straight CLK ramp, with equal rise and fall,
at which the receiving stage keeps its value, for the configurations listed below. Each has 4 fF
on its output and nothing added between the two latches of a pair, which gives the fastest race.

=============  ======================================  ===========  ======================================
Configuration  Circuit                                 Racing edge  Stimuli
=============  ======================================  ===========  ======================================
pair_pn        tspc_hs__platch_1 driving               falling      D changes while CLK is high, once to
               tspc_hs__nlatch_1                                    each level
pair_np        tspc_hs__nlatch_1 driving               rising       D changes while CLK is low, once to
               tspc_hs__platch_1                                    each level
dff            tspc_hs__dff_1                          falling      D changes while CLK is high, once to
                                                                    each level
nand2          tspc_hs__nand2_nlatch_1 with B = 1      falling,     A = B = 1 held through both edges,
                                                       rising       with a held phase after each, or
                                                                    with CLK resting low for 1 ns
                                                                    between them, and A falling at the
                                                                    falling CLK's 50 % point
dff2, dff4     tspc_hs__dff_2, tspc_hs__dff_4          falling      as dff
dffr           tspc_hs__dffr_1 with RESET_B high       falling      as dff
=============  ======================================  ===========  ======================================

A run takes the configurations whose cells its netlist holds. ``make race`` runs the central
cells and the other three apart, as the [[bench]] entries of the two sign-off configurations do,
because the configurations of one deck share its time steps, and a margin of a central cell moved
by up to 0.006 ns when the deck held all seven configurations.

A stimulus holds when its output never crosses VDD/2 away from the stored value, from the start
of the racing edge until the end of the longest phase that the library allows: half a period at
the lowest clock frequency of reports/retention.txt (section 6.4), and at least half a period at
10 MHz, the limit of the retention row. With the 5.551 MHz of this release the phase lasts
90.08 ns after the edge's 50 % point. A race that leaves a floating node just short of the
threshold of the next stage is lost later in the phase, when leakage completes the move, so Q is
judged at the end of the longest phase and not right after the edge (design review, S1). The
retention bench in turn starts from an edge at each cell's CLK max_transition, which the race
sets, so the two reports are rebuilt in turn until the phase stops moving: ``make race``, ``make
lib take-lib``, then ``make retention``. In this release the second round left the lowest clock at
5.551 MHz, and so the phase at 90.08 ns. The constraint runs of the characteriser hold the same
phase (section 4.2), so the Liberty is built once more after the last retention run. The nand2
stimuli also take the rising-edge dip of Q with A = B = 1 (design review, D2), which falls through
on slow edges. The dip is deepest when CLK has been low only briefly (section 2.4), so one stimulus
raises CLK after it has rested low for 1 ns between the ramps, and the margin is the least over the
three stimuli. In throwaway runs of that stimulus alone at ff and 125 C, rests of 0.1 to 2 ns gave
0.762 ns, 2.5 ns 0.763 ns, 5 ns 0.765 ns, 10 ns 0.768 ns, 30 ns 0.781 ns and 90 ns 0.824 ns.

The search is a bisection between 0.02 and 3 ns of slew, after checking both ends, with at most
12 steps, which closes to 1 ps. A configuration that holds at 3 ns has the state bound and the
bench prints that its margin is larger. One that races even at 0.02 ns has the state floor and
a margin of 0. The bench prints max_clock_slew_ns, the least over the configurations, which the
locked row clock_race judges at every corner at -40 C and 125 C (at least 0.25 ns, stretch
0.5 ns). The run of ``make race`` on this release gave the margins below, in ns.

======  ========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Corner  Temp (C)  pair_pn      pair_np      dff          nand2        dff2         dff4         dffr
======  ========  ===========  ===========  ===========  ===========  ===========  ===========  ===========
tt      -40       3.000 bound  3.000 bound  3.000 bound  3.000 bound  3.000 bound  3.000 bound  3.000 bound
tt      125       1.752        1.512        1.160        0.988        1.293        1.334        1.374
ss      -40       3.000 bound  3.000 bound  3.000 bound  2.241        3.000 bound  3.000 bound  3.000 bound
ss      125       3.000 bound  3.000 bound  3.000 bound  1.476        3.000 bound  3.000 bound  3.000 bound
ff      -40       3.000 bound  2.797        2.383        2.910        2.688        2.722        2.836
ff      125       0.778        0.598        0.524        0.758        0.570        0.588        0.608
======  ========  ===========  ===========  ===========  ===========  ===========  ===========  ===========

Every configuration races first at ff and 125 C, and the least margin there is 0.524 ns, set by
tspc_hs__dff_1. Both the row and its stretch hold in both configurations: the least of the
three other flip-flops is 0.570 ns (tspc_hs__dff_2). The 17-site flip-flop of this release
(section 2.3) gave up 0.091 ns against the 0.615 ns of the 12-site layout that it replaces,
because its wider p-latch lets y1 rise sooner on a slow falling CLK edge while the foot of x2
still conducts (section 7). The twelve runs (six points, two cell sets) took 88 to 1054 s a point in
sum with eight jobs on 8 cores, which a CI run shared.

``signoff run`` runs the bench again at the same six points and writes each run's margin lines
beside its log. ``make race-check``, the last step of ``make test``, fails unless every one of
them lies within 0.002 ns of reports/clock_race.txt, so a layout change that moves a margin
stops CI until the report, and with it the Liberty, is rebuilt.

6.2 Second simulation of the race
---------------------------------

The window formula of the plan, in which both latches conduct while CLK lies between Vtn and
VDD less the PMOS threshold, came out 4 to 11 times low on schematic stand-ins, so it cannot test the bench. The
race figure is checked instead by a second simulation of tspc_hs__dff_1 (benches/race_second.tcl)
at ff and 125 C, the configuration and point with the least margin. DC sweeps of the extracted
flip-flop, with CLK held at 27 levels across the swing and each of the chained nodes x1, y1, x2
and y2 driven by its own source, give the current that each stage drives into its node against
CLK, its input and its own level. AC runs give the node capacitances. The nodes are then
integrated over the CLK ramp and the 50 ns held phase, each with its own capacitance through the
edge and with the full capacitance matrix in the held phase, where y2 rising pulls x2 along.
The slew at which Q crosses VDD/2 is searched as the bench searches it.

The test of tests/race_second.test runs both at that point on every ``make test`` and fails
unless they agree within 1.3 times either way. A doubled or halved figure, a slew taken as the
full ramp (1.67 times) and the margin of the other data polarity (1.8 to 2.1 times on the
previous layouts) all fall outside, and the test shows each of them failing. In the run of this
release the figures were as listed below, in ns.

=================  =====  =================  ======
Stored value       Bench  Second simulation  Ratio
=================  =====  =================  ======
1 (sets margin)    0.521  0.567              1.09
0                  1.162  0.972              0.84
=================  =====  =================  ======

Both take the held phase of the bench (90.08 ns). The bench's figure for the flip-flop alone
(0.521 ns) differs from that of the full run (0.524 ns) by the numerical noise of sharing a
transient with the other configurations, under 1 %. The form of the model, a constant capacitance through the edge and the full matrix while
held, was chosen by comparing variants with the stored-1 figure of the previous layouts, so the
stored-0 row is the more independent check.

6.3 CLK max_transition
----------------------

The CLK max_transition of each cell, in every Liberty file, is its least clock-race margin over
every corner and temperature of reports/clock_race.txt, rounded down to the ps, and never the margin
of the file's own corner (design review, S5). It is the nominal margin and carries no guard band for
device mismatch. Both latches take the lesser of the two pair orders, because either may be built in
a block. The values of this release are listed below. Each is set at ff and 125 C.

=======================  ===================  =======================
Cell                     max_transition (ns)  Set by
=======================  ===================  =======================
tspc_hs__nlatch_1        0.598                pair_np
tspc_hs__platch_1        0.598                pair_np
tspc_hs__dff_1           0.524                dff
tspc_hs__nand2_nlatch_1  0.758                nand2, CLK low for 1 ns
=======================  ===================  =======================

``make lib`` passes the report to scripts/characterise.tcl (option -max-transition), which stops
when the report is missing or lacks a clocked cell. scripts/max_transition.tcl (``make
max-transition``, run by ``make test`` before sign-off) reads every lib/tspc_hs__*.lib and fails
unless the clock pin of each clocked cell carries exactly that value. The report reader fails on
a garbled margin line, on a report with no margin line, on a repeated point and on a cell whose
corners and temperatures differ from another cell's. The hs subset has no clock pin and keeps the
input max_transition of 1.5 ns. The kit flops of the second simulation (section 4.5) have no
clock race and take the 1.0 ns of the kit's own Liberty (option -clock-transition).

6.4 Retention
-------------

With CLK stopped in either phase, each dynamic node that the schematics list leaks toward a
rail. The retention bench reads the list from the comment block of each schematic, which names
every node with the phase and the levels of other nodes under which it floats (for example, x of
tspc_hs__nlatch_1 floats while CLK is low and din is high). It fails on a schematic without the
block or with a line that it cannot read.

For each cell, each held phase in which some node can float and each stored value, the state is
set with quick edges, and then the clock edge that starts the held phase is made with the slew of
the cell's CLK max_transition, so that the node starts where a race at that slew leaves it. The
data (D, or A and B) is toggled 1 ns after that edge ends, and the case with the data held is run
too, because neither is always the worse. Under the rule of the evaluation inputs, A and B of
tspc_hs__nand2_nlatch_1 only rise while CLK is high, and a toggle that evaluates A&B = 1 is not
run. CLK then stays stopped for 5 us.

A listed node is judged in a run when its condition holds 1 ns after the toggle. It fails when it
comes 30 % of VDD away from the rail that it held at that time, and Q fails when it crosses VDD/2
away from its level before the toggle. The time t runs from the 50 % point of the held phase's
clock edge to the first failure, and a node that lasts the whole run reports 5 us as a lower
bound. The minimum clock frequency is 1 / (2 t), the worst over nodes, phases, cases and cells,
printed as min_clock_mhz, which the locked row retention judges at every corner at 125 C (at most
10 MHz, stretch 1 MHz). The run of ``make retention`` on this release gave the worst node of each
cell listed below.

=======================  ======  =====================  ====  =========  ==========
Cell                     Corner  Phase and case         Node  Time (ns)  Clock (MHz)
=======================  ======  =====================  ====  =========  ==========
tspc_hs__nlatch_1        tt      CLK low, Q = 1 held    y     2141       0.234
tspc_hs__platch_1        tt      CLK high, D rises      y     1213       0.412
tspc_hs__dff_1           tt      CLK high, D rises      y1    913        0.547
tspc_hs__nand2_nlatch_1  tt      CLK low, Q = 0 held    y     394        1.271
tspc_hs__dff_2           tt      CLK high, D rises      y1    910        0.549
tspc_hs__dff_4           tt      CLK high, D rises      y1    914        0.547
tspc_hs__dffr_1          tt      CLK high, D falls      y1    849        0.589
tspc_hs__nlatch_1        ss      none moved             x     > 5000     < 0.1
tspc_hs__platch_1        ss      none moved             y     > 5000     < 0.1
tspc_hs__dff_1           ss      CLK high, D falls      y1    3624       0.138
tspc_hs__nand2_nlatch_1  ss      CLK low, Q = 0 held    y     1673       0.299
tspc_hs__dff_2           ss      CLK high, D falls      y1    3627       0.138
tspc_hs__dff_4           ss      CLK high, D falls      y1    3635       0.138
tspc_hs__dffr_1          ss      CLK high, D falls      y1    3288       0.152
tspc_hs__nlatch_1        ff      CLK low, Q = 1 held    y     375        1.335
tspc_hs__platch_1        ff      CLK high, D rises      y     241        2.074
tspc_hs__dff_1           ff      CLK high, D rises      y1    200        2.500
tspc_hs__nand2_nlatch_1  ff      CLK low, Q = 0 held    y     90.1       5.551
tspc_hs__dff_2           ff      CLK high, D rises      y1    199        2.511
tspc_hs__dff_4           ff      CLK high, D rises      y1    200        2.494
tspc_hs__dffr_1          ff      CLK high, D falls      y1    186        2.693
=======================  ======  =====================  ====  =========  ==========

The row holds at every corner, with 5.5 MHz at ff as the worst, set by y of
tspc_hs__nand2_nlatch_1, whose pull-up could only be lengthened to 0.16 um (section 6.6). The
stretch of 1 MHz is met at ss only. The central cells took 72 to 75 s a point and the other
three 142 to 145 s, three runs at a time on 8 cores shared with other runs. ``make retention-check``, run by
``make test`` after sign-off, fails unless every line of the sign-off's own runs agrees with
reports/retention.txt within 1 % and in its state, because the clock race bench reads its held
phase from that report. On the layouts of the previous
release the bench gave 18.8 MHz at ff (y of tspc_hs__platch_1 moving by 30 % of VDD in 26.6 ns,
with Q wrong at 39.3 ns), 4.4 MHz at tt and 1.1 MHz at ss, so the row failed at ff. Nodes x and
m1 of tspc_hs__nand2_nlatch_1 held for the whole 5 us at every corner, including x with CLK
stopped high and A = B = 0, the state of section 4.1 in which x drifts to mid-rail at DC.

6.5 Hand calculation of retention
---------------------------------

benches/retention_hand.tcl calculates one retention time by hand, t = C_node x 0.3 VDD / I_off,
for y of tspc_hs__nlatch_1 storing Q = 1 with CLK stopped low, at ff, 1.95 V and 125 C. I_off is
the current of an operating-point run of the off PMOS from y to VPWR, with its W, L, AD, PD, AS
and PS from the extracted netlist, gate and source at VDD and drain at 0.15 VDD, the middle of
the 30 % move (the current falls almost exponentially over the move, so the middle value is close
to the mean that sets the time). C_node sums the wiring capacitors of the extracted netlist on y
and on n2, which the NMOS gated by x joins to it, and the junction, overlap and gate capacitances
of the devices on those nodes from ngspice's operating point. The test hand-2.1 of
tests/retention.test runs it and the bench's run of that node on every ``make test`` and fails
unless they agree within 1.4 times either way, which a doubled or halved figure cannot. In the
run of this release the hand figure was 339.8 ns (C_node 5.01 fF, I_off 8.62 nA) against
373.6 ns from the bench, 0.91 times.

6.6 Retention sizing
--------------------

At 0.15 um the pfet_01v8 leaks much more than the nfet_01v8 of the same width, so the nodes that
fail first are those that float low with only an off PMOS above them. Each such PMOS was made
longer. The case deck ``make case-leak`` (tests/cases/pfet_leakage.sp) runs a 1 um pfet_01v8 at
tt and 25 C with the drain at 0 V. It drew 282 pA off and 183 uA on at L = 0.15 um, 57.6 pA and
171 uA at 0.16 um, and 4.86 pA and 146 uA at 0.18 um, so 0.18 um cuts the leakage about 58 times
for a fifth of the drive. The devices changed in each cell are listed below.

=======================  ========================================  ======  ==========================
Cell                     PMOS made longer                          L (um)  Room made in the layout
=======================  ========================================  ======  ==========================
tspc_hs__nlatch_1        pull-ups of x and y                       0.18    supply contacts 0.03 um out
tspc_hs__platch_1        both clocked pull-ups                     0.18    widened into their stacks
tspc_hs__dff_1           both clocked pull-ups of the p-latch,     0.18    input inverter and output
                         pull-ups of x2 and y2                             side 0.03 um toward the edges
tspc_hs__nand2_nlatch_1  pull-up of y                              0.16    none, 0.05 um to each contact
=======================  ========================================  ======  ==========================

No cell changed width in that step, and the drawn checks, the area goals and the pin-access check
still passed. The cost at tt, read by scripts/figures.tcl from the Liberty before and after that
step at the point of section 4.4, is listed below. Delays are in ps and capacitance in fF. The
flip-flop has since been drawn again in 17 sites (sections 2.3 and 7), which keeps the 0.18 um
length on those pull-ups and on their second fingers.

=======================  ====================  =====================  ====================  ======================
Cell                     CLK-Q rise            CLK-Q fall             Setup                 C(CLK)
=======================  ====================  =====================  ====================  ======================
tspc_hs__nlatch_1        110 to 110 (+0.5 %)   136 to 149 (+9.7 %)    170 to 182 (+7.4 %)   1.94 to 1.94 (+0.1 %)
tspc_hs__platch_1        180 to 190 (+5.9 %)   130 to 140 (+7.5 %)    201 to 208 (+3.7 %)   2.61 to 2.88 (+10.4 %)
tspc_hs__dff_1           110 to 111 (+0.5 %)   142 to 158 (+11.4 %)   249 to 265 (+6.6 %)   4.69 to 4.89 (+4.4 %)
tspc_hs__nand2_nlatch_1  220 to 225 (+2.1 %)   139 to 140 (+0.1 %)    129 to 134 (+3.6 %)   5.46 to 5.45 (-0.1 %)
=======================  ====================  =====================  ====================  ======================

The areas did not change. The clock-to-Q fall of the n-latch stages and of the flip-flop pays
most, because y (or y2) now rises through the longer pull-up. The mean leakage rose, because the
DC balance of some held states moved to mid-rail (section 4.4).


7. Comparison with the Kit
==========================

Each central cell is simulated beside its kit neighbour by the kit_compare bench, after
extraction, at tt, ss and ff, with 50 ps edges and 4 fF and 20 fF on Q. The bench, its
definitions, the whole table at every corner and the studies of this section are in the tspc_hs
Comparison with the Kit. The two figures of the specification's rows, from ``make compare`` on
this release, are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - dff_dq_ratio, 4 fF
     - dff_dq_ratio, 20 fF
     - dff_energy_ratio, 4 fF
     - dff_energy_ratio, 20 fF
   * - tt
     - 0.876
     - 0.852
     - 0.486
     - 0.506
   * - ss
     - 0.795
     - 0.783
     - 0.478
     - 0.498
   * - ff
     - 0.898
     - 0.867
     - 0.493
     - 0.513

Both rows of the specification are met at every corner (dff_dq_ratio at most 1.0, dff_energy_ratio
at most 1.0). The stretch of 0.7 on dff_dq_ratio and of 0.4 on dff_energy_ratio are missed, and
so is the target of 0.85 on dff_dq_ratio at tt and ff. At the start of this release the
flip-flop's clock-to-Q was about half the kit's, but the setup of the input inverter and the two
p-latch stages used up the gain, and dff_dq_ratio was 1.02 to 1.13. The flip-flop is now drawn
in 17 sites (section 2.3) with wider p-latch stacks, which shortens the setup of the falling data
edge. The clock race sets the limit: a wider clocked pull-up of y1 shortens it further but
lowers the race margin at ff and 125 C below the specification's stretch of 0.5 ns. The stage
delays and the cost of each step are given in the tspc_hs Comparison with the Kit, section 3. At
tt and 4 fF the flip-flop now has 2.6 times the kit's CLK capacitance (7.85 against 2.98 fF) and
half its energy per cycle at 10 % activity (32.0 against 66.0 fJ), in the same area.

In the full configuration the row dff_speed takes the worst least D-to-Q ratio of the four
flip-flops against their kit neighbours, each at 4 and 20 fF times its drive. The ratios of
``make compare`` on this release are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load times drive
     - dff_1
     - dff_2
     - dff_4
     - dffr_1
     - Worst
   * - tt
     - 4 fF
     - 0.875
     - 0.893
     - 0.946
     - 0.930
     - 0.946
   * - tt
     - 20 fF
     - 0.852
     - 0.861
     - 0.953
     - 0.880
     - 0.953
   * - ss
     - 4 fF
     - 0.795
     - 0.817
     - 0.865
     - 0.850
     - 0.865
   * - ss
     - 20 fF
     - 0.783
     - 0.807
     - 0.904
     - 0.819
     - 0.904
   * - ff
     - 4 fF
     - 0.898
     - 0.905
     - 0.967
     - 0.955
     - 0.967
   * - ff
     - 20 fF
     - 0.867
     - 0.866
     - 0.921
     - 0.866
     - 0.921

tspc_hs__dff_2 and tspc_hs__dff_4 keep the lead of tspc_hs__dff_1, and the lead of
tspc_hs__dff_4 is the smallest because one pull-down stack of y2 drives five output fingers
(section 2.5). tspc_hs__dffr_1 is the slowest of the four against its neighbour at ff and 4 fF,
0.955, with its falling D at 247.1 ps against 258.7 ps for sky130_fd_sc_hs__dfrtp_1. Its NAND
has narrower PMOS than the input inverter of tspc_hs__dff_1, and the pull-up of y1 and its met1
wire load y1. A first layout, whose reset devices reached x2 and y1 over met1 wires across the
cell, gave 1.016 there and missed the row (design review, E5). Energy at 10 % activity is 0.51
to 0.60 of the kit's for the three cells.

The two latches have a clock-to-Q well below the kit's and a transparent D-to-Q level with it or
below, in 56 and 64 % of the kit latches' area. The merged cell is level with its kit pair at
4 fF and up to 27 % slower on its rising Q at 20 fF, in 53 % of the pair's area. The clock pin
loads of the latches and the merged cell are 0.8 to 2.2 times the kit's.
tspc_hs__nand2_nlatch_1 keeps two output inverters and Q = A&B. A single inverter, which gives
!(A&B), was 18 to 35 % faster in a trial layout of 9 sites, but passed the rising-edge dip of y
to Q, 0.34 V at 50 ps clock edges and 0.65 V at 0.5 ns at ff and 125 C, on an output whose value
holds (tspc_hs Comparison with the Kit, section 4).

A study of a flip-flop whose middle stage is a precharged n-stage followed by the
three-transistor n-latch stage (tspc_hs Comparison with the Kit, section 5) gave 0.70 of the least
D-to-Q of the 12-site schematic of tspc_hs__dff_1 at tt and ff, and 0.77 to 0.78 of the 17-site
one, with 11 transistors at the 12-site sizes, and a Q that rises at every rising clock edge while
it holds a 0. It is a study only.


8. Planned Benches and Views
============================

The benches, views and checks below are not built yet. Their rules are stated here so that each
is built to them, and each has its row in signoff/pending.

8.1 Precharged inverter
-----------------------

tspc_hs__precharge_inv_1 has a setup arc of rising A against rising CLK, measured as the latest
A edge at which Y stays low through the high phase. A bus that is still low when CLK rises turns
Y on, and nothing can pull Y low again until CLK falls.

8.2 Dynamic NAND2 with n-latch
------------------------------

A and B of tspc_hs__nand2_nlatch_1 are evaluation inputs, stable or rising while CLK is high.
Its Verilog model makes Q unknown when A or B falls while CLK is high (section 4.3). The block
flow is to have an STA check that rejects a path launched by a rising CLK that reaches A or B
without passing a p-latch. A flip-flop that drives A directly would otherwise pass STA and simulation while the
circuit stores A&B = 1. The block STA of section 5.2 does not make this check, and OpenSTA takes
the cell for a latch that closes at the rising edge.

8.3 Coupling on dynamic outputs
-------------------------------

The coupling bench of tspc_hs__latch3t_1 and tspc_hs__precharge_inv_1 applies the aggressor edge
at the end of the longest held phase at the reported minimum clock frequency, with the victim
node already leaked. The largest coupling ratio at which the output still holds under that
condition is the figure that the routed-block check applies to every dynamic net.
