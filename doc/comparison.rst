==================================
tspc_hs Comparison with the Kit
==================================

Each central cell of tspc_hs is simulated beside its neighbour in sky130_fd_sc_hs, after
extraction, with the same input edges and loads. The figures below are the ones that a block
designer weighs when a kit flip-flop or latch is exchanged for a TSPC cell: area, the clock and
data timing that a cycle pays, the energy per cycle, the load on the clock net and the leakage.
Two of them are rows of the specification. dff_dq_ratio is the least D-to-Q of
tspc_hs__dff_1 over that of sky130_fd_sc_hs__dfxtp_1, the worse data edge of each, and
dff_energy_ratio is their energy per cycle at 10 % data activity, the supply's and the clock
pin's together.


1. Bench
========

The kit_compare bench (benches/kit_compare.tcl) runs once for each corner of the specification,
under ``signoff run`` and under ``make compare``. Each cell is driven by ideal sources with
50 ps edges (20 to 80 %) and loads Q with 4 fF and then 20 fF. The pairs are listed below.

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
