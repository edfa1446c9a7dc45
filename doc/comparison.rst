==================================
tspc_hs Comparison with the Kit
==================================

Each built cell of tspc_hs is simulated beside its neighbour in sky130_fd_sc_hs, after
extraction, with the same input edges and loads. The figures below are the ones that a block
designer weighs when a kit flip-flop or latch is exchanged for a TSPC cell: area, the clock and
data timing that a cycle pays, the energy per cycle, the load on the clock net and the leakage.
Two of them are rows of the specification. dff_dq_ratio is the least D-to-Q of
tspc_hs__dff_1 over that of sky130_fd_sc_hs__dfxtp_1, the worse data edge of each, and
dff_energy_ratio is their energy per cycle at 10 % data activity, the supply's and the clock
pin's together. In the full configuration dff_dq_ratio is the worst of that ratio over
tspc_hs__dff_1, dff_2, dff_4 and dffr_1 against dfxtp_1, dfxtp_2, dfxtp_4 and dfrtp_1, each at
loads of 4 and 20 fF times its drive.


1. Bench
========

The kit_compare bench (benches/kit_compare.tcl) runs once for each corner of the specification,
under ``signoff run`` and under ``make compare``. Each cell is driven by ideal sources with
50 ps edges (20 to 80 %) and loads Q with 4 fF and then 20 fF, times two for tspc_hs__dff_2 and
four for tspc_hs__dff_4. A run takes the pairs whose tspc_hs cell its netlist holds: the four
central pairs in central.toml, the four flip-flop pairs in tspc_hs.toml, and all seven under
``make compare``. The pairs are listed below.

.. list-table::
   :header-rows: 1

   * - tspc_hs cell
     - Kit cells
     - Clocking
   * - tspc_hs__dff_1
     - sky130_fd_sc_hs__dfxtp_1
     - flip-flop, captures at the rising CLK edge
   * - tspc_hs__nlatch_1
     - sky130_fd_sc_hs__dlxtp_1
     - latch, transparent while CLK is high
   * - tspc_hs__platch_1
     - sky130_fd_sc_hs__dlxtn_1
     - latch, transparent while CLK (GATE_N) is low
   * - tspc_hs__nand2_nlatch_1
     - sky130_fd_sc_hs__nand2_1 driving sky130_fd_sc_hs__dlxtp_1
     - latch of A and B, transparent while CLK is high
   * - tspc_hs__dff_2
     - sky130_fd_sc_hs__dfxtp_2
     - flip-flop, loads 8 and 40 fF
   * - tspc_hs__dff_4
     - sky130_fd_sc_hs__dfxtp_4
     - flip-flop, loads 16 and 80 fF
   * - tspc_hs__dffr_1
     - sky130_fd_sc_hs__dfrtp_1
     - flip-flop with RESET_B held high on both sides

Our cells are read from the extracted netlists of the sign-off, with their capacitance. The kit
cells are extracted by Magic from the kit's GDS into build/kit (``make kit``) and read by the
bench itself, so they never become cells of the configuration. B of the NAND is held high and A
carries the data.

The figures are defined as follows. Delays run from the 50 % point of the input edge to the
50 % point of Q.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - Clock-to-Q
     - The data changes 0.5 ns before the launching edge (the rising edge of a flip-flop, the
       opening edge of a latch), for each Q edge.
   * - Setup
     - The least time from the data edge to the capturing edge (the closing edge of a latch) at
       which Q still arrives no more than 5 % later than with the data 0.5 ns ahead: from the
       clock for a flip-flop, from the data for a latch. Bisection to 1 ps.
   * - Hold
     - The least time from the capturing edge to a data edge at which Q moves by no more than a
       tenth of VDD beyond its move with the data edge 0.5 ns later. Bisection to 1 ps.
   * - Least D-to-Q
     - For a flip-flop, the least data-to-Q delay over the skew of the data edge before the
       capturing edge: the least capturing skew by bisection, then a golden-section search to
       1 ps over the 0.6 ns above it, at most 18 runs. For a latch, the transparent data-to-Q
       delay with the data edge 0.5 ns before the closing edge.
   * - Energy per cycle
     - Supply energy and the clock pin's charge times VDD, over 20 cycles of a 2 ns clock after
       two warm-up cycles. The data changes a quarter period before a rising edge: never (0 %),
       in 2 of the 20 cycles (10 %) or in every cycle (100 %). Each figure is the mean of the
       runs that start from D at 0 and at 1.
   * - CLK capacitance
     - The clock pin's charge on each rising edge over VDD, in the runs at 0 % activity.
   * - Leakage
     - The mean supply power from 10 to 50 ns after the clock stops, the mean over CLK held at
       0 and 1 and D at 0 and 1. A TSPC cell never holds a phase longer than half a period at
       the 10 MHz of the retention row (50 ns), so the window ends there.
   * - Area
     - From the LEF of our cells and the kit's LEF.

The A input of tspc_hs__nand2_nlatch_1 may fall only while CLK is low, so the setup, the hold and
the D-to-Q of that pair are taken with A rising, on both sides.

1.1 Agreement with the Kit's Liberty
------------------------------------

At tt the bench compares the kit cells' clock-to-Q and setup at 50 ps and 4 fF with the kit's
own tt Liberty, interpolated at the same slews and load. Every clock-to-Q and the setups of
dfxtp_1 must agree within 15 %, or the run fails. A push-out of 5 % reproduces the kit
flip-flop's setup within 6 % at both data edges, where a push-out of 10 % left the rising edge
16 % short. The kit latches' setups lie 30 to 50 ps before the first push-out of their D-to-Q
at all (a sweep of the skew in steps of 10 ps at tt), so no push-out reproduces them. Their rows
are reported and do not stop the run, and the test that requires them to agree is a listed miss
of the tcltest suite. The tests of the bench show that exchanging the rising and falling data
edges, doubling a clock-to-Q or halving a setup fails the comparison.

The kit's Liberty puts the setup of sky130_fd_sc_hs__dfxtp_2 20 ps below those of dfxtp_1 and
dfxtp_4 (56.7 and 92.6 ps at tt, 50 ps and 8 fF), while its extracted D side equals that of
dfxtp_1 device for device and the bench gives it the setup of dfxtp_1 within 1 ps (80.3 and
115.4 ps against 80.9 and 117.8 ps). Its setup rows are therefore reported without stopping the
run, and the test that requires them to agree is a listed miss. Its clock-to-Q and the setups of
dfxtp_4 and dfrtp_1 agree within 11 % and stop the run if they do not.


2. Results
==========

The tables below are written by ``make compare``, which runs the bench at the three corners
outside the sign-off and then ``tclsh benches/kit_compare.tcl -report``. The sign-off runs the
same bench on the same netlists, and ``make compare-check`` in the tests requires each of its
figures to agree with the committed text report (reports/kit_compare.txt) within 1 % or 0.5 ps.
The skew at which each least D-to-Q lies, and the stage times taken at that skew, are written as
points, which the check leaves out. The golden-section search places a flat least within a few
ps from run to run, while the least itself agrees: in one CI run the skew of the kit flip-flop's
falling data edge moved by 2 ps between the sign-off's run and the committed report.
For the latches, the least D-to-Q is the transparent delay (section 1), and the energy at 0 %
activity is the same at both loads because Q never switches.

.. include:: ../reports/kit_compare.rst


3. Flip-flop D-to-Q
===================

At the start of this release tspc_hs__dff_1 had a clock-to-Q of 96 and 149 ps against 187 and
211 ps of sky130_fd_sc_hs__dfxtp_1 (tt, 4 fF), but a least D-to-Q of 313 and 374 ps against 270
and 338 ps, so dff_dq_ratio was 1.02 to 1.13 over the corners and loads. The setup of the input
inverter and the two p-latch stages uses up the clock-to-Q gain. On the falling data edge y1 rises
through the two series PMOS of the second p-latch stage, and it must reach its 50 % point about
40 ps before CLK does.

The flip-flop was changed in two steps, each measured on its extracted layout by this bench
(``make compare``). First the device rows were made taller within the 12 sites, with NMOS of
0.72 um and PMOS of 0.84 um under the poly clock strap (1.14 um in the output stage). Then the
cell was drawn again in 17 sites, the width of dfxtp_1: the clock strap spans only the clocked
columns, the input inverter, the pull-up of y2 and the output inverter use the full 1.14 um
p-row, and the input inverter, both p-latch stacks, the pull-up of x2 and the output inverter
have second fingers (datasheet, section 2.3). dff_dq_ratio at each step is listed below.

.. list-table::
   :header-rows: 1

   * - Layout
     - tt, 4 fF
     - tt, 20 fF
     - ss, 4 fF
     - ss, 20 fF
     - ff, 4 fF
     - ff, 20 fF
   * - Start of the release, 12 sites
     - 1.105
     - 1.126
     - 1.022
     - 1.054
     - 1.105
     - 1.118
   * - Taller rows, 12 sites
     - 1.038
     - 1.047
     - 0.953
     - 0.975
     - 1.052
     - 1.054
   * - This release, 17 sites
     - 0.876
     - 0.852
     - 0.795
     - 0.783
     - 0.898
     - 0.867

The stage delays of the D-to-Q path at tt and 4 fF, at the skew of the least D-to-Q, are listed
below in ps, each from the 50 % point of the stage's input (the later of y1 and CLK for the first
n-latch stage). The first column is the layout at the start of the release, measured by the
sizing trial's own transient with the bench's edges and load (its figures for the 12-site step
agree with the bench's within 0.3 ps). The others are the bench's.

.. list-table::
   :header-rows: 1

   * - Stage
     - D rise, start
     - D rise, 12 sites
     - D rise, 17 sites
     - D fall, start
     - D fall, 12 sites
     - D fall, 17 sites
   * - Input inverter
     - 30.9
     - 30.3
     - 28.6
     - 49.3
     - 47.1
     - 37.9
   * - p-latch stage one
     - 74.7
     - 68.9
     - 51.8
     - 31.4
     - 29.9
     - 21.7
   * - p-latch stage two
     - 43.9
     - 41.2
     - 43.5
     - 79.2
     - 73.0
     - 50.1
   * - CLK after D (the skew)
     - 163.5
     - 156.9
     - 133.6
     - 200.0
     - 190.8
     - 147.4
   * - n-latch stage one
     - 49.4
     - 42.3
     - 30.7
     - 56.9
     - 53.2
     - 53.6
   * - n-latch stage two
     - 47.6
     - 44.9
     - 47.8
     - 72.0
     - 65.7
     - 65.0
   * - Output inverter
     - 52.4
     - 47.8
     - 41.8
     - 45.7
     - 41.3
     - 30.3
   * - Least D-to-Q
     - 312.9
     - 291.9
     - 254.0
     - 374.6
     - 351.0
     - 296.3

The cost is listed below at tt and 4 fF, from the same runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Start, 12 sites
     - Taller rows, 12 sites
     - This release, 17 sites
     - dfxtp_1
   * - Area (um2)
     - 19.181
     - 19.181
     - 27.173
     - 27.173
   * - CLK capacitance (fF)
     - 4.89
     - 5.38
     - 7.85
     - 2.98
   * - Energy at 10 % activity (fJ)
     - 20.3
     - 22.3
     - 32.0
     - 66.0
   * - Energy at 100 % activity (fJ)
     - 59.7
     - 65.3
     - 90.0
     - 106.5
   * - Leakage, clock stopped (nW)
     - 1.70
     - 2.12
     - 4.22
     - 1.80
   * - Clock race at ff, 125 C (ns)
     - 0.615
     - 0.595
     - 0.524
     - n/a
   * - Lowest clock at ff, 125 C (MHz)
     - 1.721
     - 1.910
     - 2.497
     - n/a

Sizing trials on the extracted netlists showed that the setup of the falling data edge is what
loses to the kit, not the clock-to-Q. A wider clocked pull-up of y1 shortens it, but on a slow
falling CLK edge it lets y1 rise while the foot of x2 still conducts, so x2 droops and y2 is
charged within the held phase. A first 17-site layout with that pull-up at 1.14 um a finger
reached a dff_dq_ratio of 0.83 to 0.84 at tt, but its clock race margin at ff and 125 C fell to
0.33 ns and its lowest clock to 4.4 MHz. Every change found traded about 1.5 ps of the tt falling
D-to-Q for each 0.01 ns of race margin, and the sizes chosen keep the race above the
specification's stretch of 0.5 ns. With them the 0.85 target is met at ss only.

4. Output Polarity of tspc_hs__nand2_nlatch_1
=============================================

tspc_hs__nand2_nlatch_1 latches A&B through two static inverters after the latch node y, while its
kit pair, sky130_fd_sc_hs__nand2_1 driving sky130_fd_sc_hs__dlxtp_1, latches !(A&B). A single
output inverter gives the NAND function of the cell's name with one stage and two devices fewer.
Both polarities were built and compared. The single-inverter cell was drawn in 9 sites
(14.386 um2, 10 devices) on a trial layout, with its Liberty functions, the clock race and
retention benches and the central block changed to follow it. Neither that layout nor its case
deck is part of this release.

The figures below are from this bench at 4 fF, run on the extracted layouts of both cells (the
trial's in a copy of the project with its layout), each as tt / ss / ff. Delays and setup are in
ps, energy in fJ per cycle and C(CLK) in fF. The slower of the two clock-to-Q edges is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Two inverters, Q = A&B
     - One inverter, Q = !(A&B)
     - nand2_1 with dlxtp_1
   * - Clock-to-Q, slower edge
     - 209.9 / 323.0 / 150.6
     - 168.2 / 265.8 / 115.2
     - 202.4 / 292.9 / 155.0
   * - A rising to Q, CLK high
     - 189.4 / 284.7 / 139.1
     - 147.7 / 227.6 / 103.7
     - 209.4 / 316.9 / 154.4
   * - Setup of rising A
     - 89.6 / 141.2 / 63.3
     - 89.6 / 138.9 / 63.9
     - 58.6 / 102.5 / 34.0
   * - Energy at 10 % activity
     - 41.9 / 34.9 / 47.0
     - 41.2 / 34.4 / 46.1
     - 46.4 / 37.3 / 54.1
   * - Energy at 100 % activity
     - 59.6 / 47.7 / 69.0
     - 51.3 / 41.0 / 59.4
     - 91.0 / 73.3 / 105.4
   * - C(CLK)
     - 5.55 / 5.42 / 5.65
     - 5.55 / 5.42 / 5.65
     - 2.48 / 2.44 / 2.52
   * - Area (um2)
     - 15.984
     - 14.386
     - 30.370

On speed, energy and area the single inverter is ahead: over the three corners and both loads
the slower clock-to-Q edge is 18 to 31 % faster and the transparent A to Q 20 to 35 % faster, and
the energy at full activity is 14 % lower, while setup and C(CLK) are unchanged. It also passes
the latch node's dip at the rising CLK edge straight to the output. With A&B = 1 held, y dips at
every rising edge until the NAND stack has pulled x down (datasheet, section 2.4), and Q, which is
then low, rises with it. At ff, 1.95 V and 125 C the trial's case deck of that dip gave a Q of
0.34 V at 50 ps clock edges and 0.65 V at 0.5 ns, where the present cell's Q stays above 1.93 V
and 1.89 V because the second inverter filters the dip. The trial's clock race margin at that
point fell from 0.822 to 0.717 ns. Its central block, routed with the same seed and settings,
placed no tspc_hs__dff_1 in an FS row, so the block's orientation check failed.

The present polarity is kept. A static output that moves by 17 to 33 % of VDD at every
clock edge while its value holds costs the gates it drives energy and noise margin on each cycle,
and near its CLK max_transition it would cross their threshold. The speed of the single inverter
is the better trade only where that disturbance is allowed, which this library does not assume.

5. Study: Precharged Middle Stage
=================================

The study flip-flop keeps the first stage of the p-latch of tspc_hs__dff_1 and follows it with a
precharged n-stage and the three-transistor n-latch stage, as Design Techniques for High-Speed
Datapaths, section 2.2.2, allows when the gate before an n-latch precharges high. Node x1 is the
p-stage output. Node x2 precharges high through a PMOS gated by CLK while CLK is low, and while
CLK is high it is pulled down through an NMOS gated by x1 in series with a clocked NMOS foot. The
latch stage drives y2 through a PMOS and an NMOS gated by x2, the NMOS in series with its own
clocked foot, and a static inverter drives Q from y2. From D to Q there are four inversions (x1,
x2, y2 and Q), so Q = D without an input inverter, and Q is driven by a static stage. The study
is a schematic only. No cell, layout or Liberty was made from it.

The devices follow the sizing rules of tspc_hs__dff_1 and are listed below.

==============================  ==========  ==========  =========
Device                          Type        W (um)      L (um)
==============================  ==========  ==========  =========
p-stage pull-down, gate D       NMOS        0.64        0.15
p-stage pull-up, gate D         PMOS        0.7         0.15
p-stage clocked pull-up         PMOS        0.7         0.18
x2 precharge, gate CLK          PMOS        0.7         0.18
x2 pull-down, gate x1           NMOS        0.64        0.15
x2 foot, gate CLK               NMOS        0.64        0.15
y2 pull-up, gate x2             PMOS        0.7         0.18
y2 pull-down, gate x2           NMOS        0.64        0.15
y2 foot, gate CLK               NMOS        0.64        0.15
output inverter                 NMOS, PMOS  0.64, 1.0   0.15
==============================  ==========  ==========  =========

The flip-flop has 11 transistors against the 16 of tspc_hs__dff_1, which has an input inverter
and one clocked stage more. Node x1 floats while CLK is high and D is low, x2 while CLK is high
and x1 is low, and y2 while CLK is low. The three pull-ups next to these nodes are 0.18 um long,
as in tspc_hs__dff_1. No layout was drawn, so no area is given.

5.1 Method
----------

Both schematics run side by side without parasitics at tt (1.80 V, 25 C) and at ff (1.95 V,
125 C), with 50 ps (20 to 80 %) edges on D and CLK and 4 fF on Q. ``make case-precharged`` runs
the case deck tests/cases/precharged_dff.sp in one ngspice session with one thread, using the
characteriser's transient options. The least D-to-Q of each data edge is the least of t(Q 50 %)
less t(D 50 %) over the skew from D to CLK, scanned at 64 ps and then at 16, 4 and 1 ps around
the least, and a skew counts only when Q crosses VDD/2 once and ends that cycle at the new value.
Clock-to-Q is taken with D changed 1 ns before the edge. For the rising-edge dip, Q is held high
and then low through a rising CLK edge with D held, and the extremes of Q and y2 are read from
the start of the rising edge to the start of the falling edge. The same deck searches the largest
CLK slew at which Q stays on its side of VDD/2 through that edge, by bisection between 0.02 and
3 ns.

The clock race is the bench of the datasheet, section 6.1, run outside sign-off at both points on
two sets of schematics: the four central cells, and the same set with the study circuit under the
name tspc_hs__dff_1. Only its dff configuration is quoted here. It judges Q until 90.2 ns after
the racing edge, the held phase from the lowest clock of the retention report of this release.

5.2 Results
-----------

The figures below are from ``make case-precharged`` and the clock race bench, run when the study
was made, against the schematic of tspc_hs__dff_1 at the start of this release (12 sites, the
sizes of the study).

===========================================  ===========  ===========  ===========  ===========
Figure                                       tt, dff_1    tt, study    ff, dff_1    ff, study
===========================================  ===========  ===========  ===========  ===========
least D-to-Q, rising D (ps)                  215.6        85.7         163.6        65.6
least D-to-Q, falling D (ps)                 268.0        188.7        198.2        140.4
least D-to-Q, larger (ps)                    268.0        188.7        198.2        140.4
clock-to-Q, Q rising (ps)                    76.9         76.4         61.3         59.9
clock-to-Q, Q falling (ps)                   110.4        112.2        85.5         87.3
rising edge with D held, largest slew (ns)   3.000 bound  2.902        3.000 bound  0.575
clock race, dff configuration (ns)           3.000 bound  3.000 bound  0.435        0.555
transistors                                  16           11           16           11
===========================================  ===========  ===========  ===========  ===========

The study's least D-to-Q is 0.70 times that of that schematic at both corners. Against the
schematic of this release's 17-site flip-flop, ``make case-precharged`` on this release gives a
least D-to-Q of 202.2 and 241.3 ps at tt and 161.8 and 182.5 ps at ff for the rising and falling
data edges, and a clock-to-Q of 80.5 and 106.9 ps at tt, so the study, at its narrower sizes, is
0.78 (tt) and 0.77 (ff) of it. Clock-to-Q is
within 2 ps, so the gain is in setup. The least falls 77 ps (tt) and 58 ps (ff) closer to the
clock edge for falling D, and rising D costs almost no setup, because the pull-down of x1 is not
clocked.

The extremes of Q and y2 through a rising CLK edge with D held are listed below, in V. Node y2
is low while Q is high.

======  ==========  =======  ===========  ==========  ===========  ============
Corner  Slew (ns)   Circuit  Q high min   Q low max   y2 low max   y2 high min
======  ==========  =======  ===========  ==========  ===========  ============
tt      0.05        dff_1    1.799        0.000       0.018        1.795
tt      0.05        study    1.797        0.012       0.063        1.312
tt      0.2         dff_1    1.800        0.000       0.008        1.796
tt      0.2         study    1.798        0.012       0.054        1.305
tt      0.5         dff_1    1.800        0.000       0.005        1.798
tt      0.5         study    1.799        0.013       0.029        1.238
ff      0.05        dff_1    1.949        0.001       0.021        1.946
ff      0.05        study    1.945        0.035       0.117        1.379
ff      0.2         dff_1    1.950        0.000       0.011        1.949
ff      0.2         study    1.949        0.076       0.027        1.202
ff      0.5         dff_1    1.950        0.000       0.007        1.950
ff      0.5         study    1.950        0.612       0.009        0.808
======  ==========  =======  ===========  ==========  ===========  ============

The study loses charge from y2 at every rising edge while Q is low, because the y2 foot turns on
before x2 has discharged: 0.49 V at tt with a 50 ps clock, and 1.14 V at ff with 0.5 ns. Q
crosses VDD/2 above 0.575 ns at ff. The clock race of the bench comes first, at 0.555 ns, so at
ff and 125 C the study would take a CLK max_transition of 0.555 ns, against 0.435 ns for the
schematic of tspc_hs__dff_1 (0.615 ns on its extracted layout, tspc_hs Datasheet, section 6.1).

5.3 Not run
-----------

The study ran on schematics only, at two points. Extracted netlists, the ss corner, -40 C, the
20 fF load, setup and hold as separate figures, energy, clock pin capacitance, leakage and the
kit flip-flop were not run. The retention bench was not run on the study's dynamic nodes, so its
lowest clock frequency is not known, and its race used the held phase of the library. The
falling-edge dip with D held was not measured as a figure of its own.
