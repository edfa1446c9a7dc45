=====================
tspc_hs Design Review
=====================

The plan of tspc_hs was reviewed before any design work by reviewers who had only the
specification and the plan. They worked concrete cases through it at the worst corner, with real
loads and parasitics, and reported only faults that they could show. The plan was then fixed, and
no requirement of the specification was eased. Each finding below has its failing case, its
severity, the fix or the reason for none, and the test or run that covers it. Section numbers
refer to the plan. The reference report is Design Techniques for High-Speed Datapaths.

The project currently holds the row template and the layouts of the four central cells,
tspc_hs__nlatch_1, tspc_hs__platch_1, tspc_hs__dff_1 and tspc_hs__nand2_nlatch_1, and of
tspc_hs__dff_2, tspc_hs__dff_4 and tspc_hs__dffr_1, with the drawn checks of ``signoff run`` on
them (drc, abutment, lvs, pex, lef and original), their Liberty at tt, ss and ff and Verilog
models with the logic, liberty and arcs checks, the routed central block, and the clock race,
retention and kit comparison benches, which ``signoff run`` judges at every corner in the central
and the full configuration. A cover that is not built yet is open in the pending list.


1. Findings on the Plan
=======================

The findings on the plan, R1 to R13, are listed in the table below. Figures from schematic
stand-ins (minimum latch cores, 1 fF a node, no extraction) will move with the real layouts.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The plan let A and B of nand2_nlatch_1 fall while CLK is high. The NMOS stack discharges
       the dynamic node within tens of ps after the CLK rise and a later fall of A cannot recharge
       it, so the latch stores A&B = 1 whenever the operand flops change Q 0.1 to 0.2 ns after the
       rise, as they do in normal use.
     - High
     - A and B are evaluation inputs, stable or rising while CLK is high. The Liberty has a setup
       of falling A and B against the rising CLK, and the generate stage is fed by p-latches. Only
       latch3t_1 (D) and precharge_inv_1 (A) have precharged inputs.
     - Partly built. The circuit of tspc_hs__nand2_nlatch_1 treats A and B as evaluation inputs
       and precharges the stack node m1 (datasheet, section 2.4). The configuration sets its
       precharge key to !CLK, so the logic check of ``signoff run`` lets A and B only rise while
       CLK is high, and passes at tt and ss. The Liberty has a setup_rising fall_constraint of A
       and B, which the arcs check re-simulates, and the Verilog model makes Q unknown when A or
       B falls while CLK is high (datasheet, section 4.3). No legal key is set, because every
       input vector of the cell is allowed. The STA check and the structure of the proof block
       are not built yet and are open in the pending list.
   * - R2
     - The sign-off command judges every cell of a configuration with logic, liberty and arcs,
       kit cells with a cell entry included. The hs cells have no Verilog and no ss Liberty on
       this machine, so every landing would fail. An area goal naming a kit cell's area had no
       figure, because the area comes from lvs of a layout.
     - High
     - Benches read the kit netlists through the spice include. The blocks use a short hs subset,
       kept by DONT_USE, whose extracted netlists are characterised at tt and ss. Area goals are
       numbers taken from the kit LEF.
     - The eleven subset cells are extracted from the kit's GDS and characterised at tt and ss
       (datasheet, section 4.6). In the ``signoff run`` of this release logic (65 items),
       liberty (150) and arcs (440) passed with the subset included, and the routed check passed
       7 of 7 on the central block. The tcltest file of the second simulation compares the
       subset with the kit's tt Liberty. The kit_compare bench reads the netlists of dfxtp_1,
       dlxtp_1 and dlxtn_1 from build/kit itself rather than through the spice include, which
       would add them to every simulation of the sign-off, and takes nand2_1 as a bench cell of
       the configuration, whose subset entry it already has. The kit flops never become cells of
       the configuration (tspc_hs Comparison with the Kit, section 1).
   * - R3
     - The central configuration included the full library's limits, while the sign-off command
       expects the locked limits file of the configuration's own name. It also listed the
       bus_recovery and kit_compare benches, whose decks instantiate cells that it does not hold,
       so ngspice stops on an unknown subcircuit and the full library never runs.
     - High
     - A central limits file is locked beside the full one. The central configuration has
       benches of its four cells only, and CI signs it off first.
     - Partly built. The locked central limits file is copied into the project and the central
       configuration includes it, which the lock check of ``signoff run`` tests on every CI run.
       Its benches (clock_race, retention and kit_compare) instantiate the four central cells and,
       for the kit pairs, kit netlists only. The full configuration is not built yet and is open
       in the pending list.
   * - R4
     - The hand formula used a 0 to 100 % ramp while Liberty max_transition is a 20 to 80 % slew,
       so a copied figure admits edges 1.67 times slower than those tested. The row bound every
       corner at 0.45 ns although tt was estimated at 0.14 to 0.27 ns of full ramp, and the race
       is worst at the fast corners (window fraction 0.38 at 1.60 V and 0.49 at 1.95 V).
       nand2_nlatch_1 and latch3t_1 race at the falling edge and were not benched.
     - High
     - The bench reports the 20 to 80 % slew. The binding row is at ss with at least 0.25 ns of
       slew and a stretch of 0.5 ns (the 0.45 ns full ramp of the first plan is 0.27 ns of slew),
       and tt and ff are reported. The two merged cells are benched. The max_transition rule of
       this fix was replaced by that of R8 (see S5).
     - Built. benches/clock_race.tcl reports the 20 to 80 % slew and runs the latch pair in both
       orders, tspc_hs__dff_1 and tspc_hs__nand2_nlatch_1 (its falling-edge race and the
       rising-edge dip of D2); latch3t_1 is not built yet. The binding row now holds at every
       corner at -40 and 125 C (see R8). In the ``signoff run`` of this release the least
       margin was 0.524 ns, set by tspc_hs__dff_1 at ff and 125 C (datasheet, section 6.1).
   * - R5
     - 32 constraint tables of 9 points at 16 steps and 400 delay points make about 10,000
       transients for two corners. A fresh ngspice process takes about 10 s on this machine to
       load the kit's models for a one-inverter deck, so 12 minutes on 2 cores cannot hold them.
     - High
     - Each worker is one ngspice session that loads the models once and runs a whole table or
       bisection in its control loop. Searches stop at 1 ps after at most 12 steps. The budget is
       re-timed in step 3 of the issue order (the plan, section 13).
     - Built. Each worker of scripts/characterise.tcl is one ngspice session over a pipe that
       loads the models once and runs its tables with alter and tran. Leaving out the legacy
       discrete models of the kit's library cut the load from 10.6 s to 0.4 s in a throwaway
       deck. A search stops at 1 ps, with at most 8 bracket widenings and 12 bisection steps.
       The times of the central cells and the hs subset at the three corners on 2 cores are in the
       datasheet, section 5.3.
   * - R6
     - CI would route the central block, the proof block at the reported utilisation and the
       next step, which must fail and so runs every router iteration. At 5 minutes a run the
       total passed 60 minutes.
     - Medium
     - The next step runs only in ``make sweep``, outside CI, and its report names the run. The
       router's iterations are capped, and the central block has its own target.
     - The central block caps the router at 20 iterations and took 73 s on 2 cores in the
       run of this release (datasheet, section 5.1). Its target prints the flow time in the
       CI log.
       The sweep and its report are not built yet; open in the pending list.
   * - R7
     - Y of precharge_inv_1 floats low during evaluation and Q of latch3t_1 floats while CLK is
       low. A 40 um met1 victim between two neighbours has about 5.6 fF of coupling in 10 fF, so
       two rising neighbours at ss move it by about 0.9 V, which reads high until the next
       precharge.
     - Medium
     - A coupling bench states the largest coupling ratio at ss and ff, and those pins carry a
       max_capacitance. The proof block's own check reads the routed parasitics and fails any
       dynamic net over that ratio (see S4).
     - Planned: the coupling bench and the tests of the block check. Not built yet; open in the
       pending list.
   * - R8
     - Stand-ins of the latch pair held up to a full ramp of 6 ns at ss, 3 ns at tt, 1 ns at ff
       and 25 C, and only 0.5 ns (0.3 ns of slew) at ff and 125 C, a corner that nothing ran. A
       CLK max_transition taken from tt or ss lets a block pass timing at tt and race on fast
       silicon.
     - High
     - The bench also runs ff at 1.95 V, 125 C and -40 C. The CLK max_transition of every
       Liberty file is the least margin over all corners. An ff corner with a binding row follows
       in step 5 of the issue order.
     - Built. The locked row clock_race binds at tt, ss and ff, each at -40 and 125 C, and the
       bench runs all six points. Every configuration races first at ff and 125 C. Each cell's
       CLK max_transition in all three Liberty files is its least margin over the six points
       (0.524 to 0.758 ns), and scripts/max_transition.tcl checks it (see S5).
   * - R9
     - The window formula predicted 0.35 ns of full ramp at tt against 3 to 4 ns in the
       stand-ins, 0.61 ns against 6 to 8 ns at ss and 0.13 ns against 0.5 to 0.75 ns at ff and
       125 C. At 4 to 11 times low it cannot catch a factor of 2. At ss no transition up to 5 ns
       raced, so the search may find no failing point.
     - Medium
     - A second simulation replaces the formula. The race stages are run with CLK held at fixed
       levels and their currents are integrated over the ramp. A search that finds no race
       reports its upper bound as a lower bound on the margin.
     - Built. benches/race_second.tcl simulates the stages of tspc_hs__dff_1 from DC currents
       with CLK held at 27 levels and integrates them over the ramp. tests/race_second.test
       runs it against the bench at ff and 125 C on every ``make test`` and requires agreement
       within 1.3 times: 0.567 against 0.521 ns for a stored 1 and 0.972 against 1.162 ns for a
       stored 0 in the run of this release. A search that finds no race reports the state bound
       and says that the margin is larger (tests/clock_race.test).
   * - R10
     - With the precharge and legal keys the logic model keeps Q = 0 when D of latch3t_1 falls
       during evaluation, where the circuit gives 1. In a small routed hs block the NAND's
       precharge reached D at 2.917 ns and the latch's CLK edge arrived at 2.967 ns, so a
       3-transistor latch needs a positive hold.
     - High for the proof block
     - The logic check of latch3t_1 and precharge_inv_1 is driven by the vectors key. latch3t_1
       has a hold against the precharge edge of D, and the block's hold repair covers the clock
       skew.
     - Planned: the hold arc that ``signoff run`` re-simulates, and the block's hold report. Not
       built yet; open in the pending list.
   * - R11
     - Three of the four central cells are latches, but the constraint criterion was written for
       flops. A latch's closing edge has no clock-to-Q to grow, and a hold needs Q to keep its old
       value rather than reach a new one.
     - Medium
     - The plan, section 6, states a latch setup as a D-to-Q push-out of 10 % with the new value
       kept after closing, and every hold as a glitch of at most 10 % of VDD with the old value
       kept.
     - Built, with two changes. A hold is the largest of the searches from each start state,
       so a flip-flop's hold also takes the state in which Q switches at the edge and must reach
       its new level within 10 % over its delay; the arcs check of ``signoff run`` found the
       hold of tspc_hs__dff_1 at ss too short without it. A hold glitch is counted beyond the
       output's move with the data change far away, because Q of tspc_hs__nand2_nlatch_1 dips at
       every rising CLK by itself, and the hold search of that cell at ss never passed before
       (datasheet, section 4.2).
       Covered by the arcs check, which finds each table's cell working just above its value and
       disturbed 30 % short of it, and by the bisection tests just past each limit in the
       tcltest suite.
   * - R12
     - The platform's DONT_USE list is empty and synthesis reads every Liberty file. With a trial
       Liberty every generic flop became dff_1 and a & !b became precharge_inv_1 with data on
       CLK. The kit-neighbour copy of the block would receive TSPC flops as well.
     - High for the proof block
     - Every tspc_hs cell is instantiated by hand. DONT_USE names the dynamic cells in the proof
       block and every tspc_hs cell in its kit-neighbour copy.
     - Planned: a count of cells by type in the synthesised netlists. Not built yet; open in the
       pending list.
   * - R13
     - Clock-tree synthesis of a trial block chose clkbuf_8 and clkbuf_16, which would stop the
       routed check with "the kit has no netlist". Magic also writes the ports of an extracted
       kit cell in its own order (VNB VPB VPWR VGND first).
     - Medium
     - The clock buffers are restricted to the hs subset. The build writes the cell entries of
       the hs cells that the routed DEF holds into an included file, and each entry sets its
       ports in the LEF's order.
     - Planned: the routed check of each block. Not built yet; open in the pending list.


2. Second Review
================

A second review of the plan worked the five cases in the table below. S1 and S5 are built into
the clock race and retention benches and the Liberty check (datasheet, section 6). The rules of
S2 to S4 are written into the datasheet, section 8, and their tests are open in the pending
list.

.. list-table::
   :header-rows: 1
   :widths: 5 36 10 28 21

   * - ID
     - Case
     - Status
     - Rule adopted
     - Cover
   * - S1
     - The clock-race search (the plan, section 7.1) reports the largest CLK slew at which Q of
       the n-latch is still right when read, and that slew becomes max_transition. Just below it
       the race at the falling edge has moved the floating node close to the threshold of the
       static output stage, and if CLK then stays low for 50 ns, which is legal at 10 MHz, a
       little leakage flips Q. The retention bench (section 7.2) gives no clock slew, so its node
       starts near full level with 30 % of VDD to lose. Both rows pass while dff_1 loses data at
       a slew and a frequency that are each within limits.
     - Fixed; the case held for the first drawn latches
     - The clock-race search judges Q at the end of a phase held as long as the reported minimum
       clock frequency allows. The retention bench runs with the CLK slew at max_transition.
     - Built. The clock race bench judges every output from the racing edge to the end of a
       held phase of half a period at the lowest clock frequency that the retention bench
       reports (90.08 ns for the 5.551 MHz of this release, at least 50 ns), and the retention
       bench starts each held phase from a clock edge at the cell's CLK max_transition
       (datasheet, sections 6.1 and 6.4). The longer phase cost the flip-flop 4 % and the
       n-latch into p-latch pair 8 % of their margins against a 50 ns phase.
       ``make retention-check`` holds the sign-off's retention runs to the report that the race
       bench reads. On the layouts of the previous
       release the case deck race_after_hold (``make case-race``) showed the case at ff and
       125 C, and the bench found the n-latch into p-latch pair losing Q within the phase at
       every slew there. On the layouts of this release the same deck held Q at 1.95 V after
       the 50 ns phase for slews up to 0.5 ns and lost it at 1 ns.
   * - S2
     - The Liberty and Verilog views treat precharge_inv_1 as Y = CLK & !A. If a slow bus is
       still low when CLK rises and reaches high 100 ps later, the models give a short pulse on Y
       and a capture at the end of the phase passes. In the circuit the low A turns on the PMOS
       and Y goes high. The precharge NMOS is off while CLK is high and nothing pulls Y low
       again, so Y holds a false 1 until CLK falls.
     - Not built yet
     - precharge_inv_1 has a setup arc of rising A against rising CLK, measured as the latest A
       edge at which Y stays low through the phase.
     - Planned: the setup arc in both Liberty files, which ``signoff run`` re-simulates. Not built
       yet; open in the pending list.
   * - S3
     - A of nand2_nlatch_1 is driven by dff_1, with A = 1 and B = 1. CLK rises at 0 and the
       dynamic node starts to discharge, then the new value of the flip-flop makes A fall at
       0.15 ns while CLK is high. The node cannot recharge, so Q stays 1 for the whole cycle.
       The Verilog latch gives Q = 0, and STA checks the falling A against the next CLK rise,
       one period later, and passes.
     - Not built yet
     - The Verilog model of nand2_nlatch_1 makes Q unknown when A or B falls while CLK is high.
       The block flow has an STA check that rejects a path launched by a rising CLK that reaches
       A or B without passing a p-latch.
     - Planned: the Verilog model with this case, and the STA check of the block flow with a
       path that must fail. Not built yet; open in the pending list.
   * - S4
     - latch3t_1 at ss, 1.6 V and 125 C has Q floating low while CLK is low. Retention lets the
       node move by 30 % of VDD, so Q may reach 0.48 V by the end of the phase. A neighbouring
       wire at the permitted coupling ratio of 0.25 then rises and adds 0.40 V, and Q reaches
       0.88 V, above half the supply.
     - Not built yet
     - The coupling bench applies the aggressor edge at the end of the longest held phase at the
       reported minimum clock frequency, with the node already leaked. The routed-block check
       uses the ratio that this bench reports.
     - Planned: the coupling bench and the coupling check of the proof block. Not built yet; open
       in the pending list.
   * - S5
     - The plan, section 2.1, set the CLK max_transition at each corner to the cell's margin at
       that corner, while section 7.1 set it to the least margin over all corners. With the
       plan's figures the tt margin is 1.8 ns of slew while ff at 125 C holds only 0.3 ns.
     - Fixed
     - The datasheet states one rule. The CLK max_transition of each cell, in every Liberty
       file, is that cell's least clock-race margin over all corners and temperatures, ff
       included.
     - Built. scripts/max_transition.tcl (``make max-transition``, run by ``make test`` before
       sign-off) fails unless every clocked cell of every Liberty file carries its least margin
       from reports/clock_race.txt, with tests/max_transition.test just past the value in both
       directions. ``make race-check`` then requires the margins of the ``signoff run`` to
       equal that report within 0.002 ns.


3. Review of the Cell Designs
=============================

The drawn tspc_hs__dff_1 and tspc_hs__nand2_nlatch_1 differ from the plan in device order and
size, so they were reviewed again in the same way, by a reviewer who had no part in them and
worked from the specification, the plan, the schematics and the datasheet. The reviewer
simulated the extracted layouts at tt, ss (100 C and 125 C) and ff (125 C and -40 C). The
findings are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 36 10 28 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - D1
     - The first layout of tspc_hs__dff_1 put the clocked NMOS of the second n-latch stage at the
       output end of its stack, next to y2, so that its poly column could reach the clock strap.
       With D = 1 stored and CLK stopped low, y2 floats low and leaks up through the PMOS gated
       by x2. In the ground-end order the floating y2 also carries the inner node n2, which
       slows it. The review measured y2 moving by 30 % of VDD after 18.8 ns at ff, 1.95 V and
       125 C, against 43.3 ns in the ground-end order, and the clock race at that corner failing
       at 0.3 ns of slew instead of 0.4 ns.
     - Medium
     - The clocked NMOS is back at the ground end. Its poly column reaches the strap through a
       break in the p-row of the output stage, and the pull-up PMOS of y2 is 0.7 um wide, which
       also lowers its leakage. The cell stays 12 sites wide. In the 17-site layout of the kit
       comparison issue the clocked NMOS stays at the ground end, and the pull-up of y2 lies
       outside the clock strap at 1.14 um and 0.18 um long (datasheet, section 2.3).
     - The case deck dff_y2_hold (``make case-hold``) at ff, 1.95 V and 125 C: y2 moved by 30 %
       of VDD after 23.5 ns and Q fell after 68.6 ns on the first layout, and after 86.1 ns and
       194.4 ns on the fixed one. The retention bench (datasheet, section 6.4) now covers y2 at
       every corner at 125 C. With the pull-up of y2 also 0.18 um long (section 6.6 of the
       datasheet), y2 moved by 30 % of VDD after 585 ns and Q fell after 1331 ns at ff, 1.95 V
       and 125 C in the ``make retention`` run of this release, on the 17-site layout. The case
       deck, whose run was lengthened from 400 ns to 3 us for this, gave 1007 ns and 2080 ns (D toggled 1 ns
       after the edge, where the bench toggles it after the slower max_transition edge).
   * - D2
     - tspc_hs__nand2_nlatch_1 with A = B = 1 held should keep Q = 1. At each rising CLK edge
       the latch foot turns on while x is still precharged high, and y falls until the NAND
       stack of three devices has pulled x down. On a slow edge both precharge PMOS are still
       on and fight that stack. The review measured Q falling below VDD / 2 from about 0.17 ns
       of clock slew at ff, 1.95 V and 125 C, and a dip of 0.23 V (12 % of VDD) even at 0.05 ns.
       The Liberty and Verilog latch show no such pulse, and the clock-race bench, which reads Q
       at the end of the phase, would not see it.
     - Medium to high
     - The latch foot and both precharge PMOS have L = 0.25 um, and the m1 precharge PMOS is
       0.42 um wide (datasheet, section 2.4). A keeper on y, longer latch devices, a wider
       stack and a low-threshold first inverter were compared; this change holds the widest
       range of slews with no added device, and the cell stays 10 sites wide.
     - The case deck nand2_rising_glitch (``make case-glitch``) at ff, 1.95 V and 125 C: Q stays
       above 1.89 V for slews up to 0.5 ns and falls through at 1 ns on the layout of this
       release (1.90 V before the pull-up of y became 0.16 um long); with the first sizes it
       fell to 0.24 V at 0.2 ns. The other corners (tt, ss at 100 C and 125 C, ff at -40 C)
       were run once on the extracted cell during the fix, with Q within 3.4 % of VDD for slews
       up to 0.3 ns, and are not in a committed deck.


4. Review of the Flip-Flops of Other Drives and with Reset
===========================================================

tspc_hs__dff_2, tspc_hs__dff_4 and tspc_hs__dffr_1 were reviewed against the plan, their
schematics and the runs of this release, in the same way as the central cells. The faults found
are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 36 10 28 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - E1
     - RESET_B of tspc_hs__dffr_1 released shortly before the rising CLK with D high leaves din
       falling and x1 rising through the clocked p-stack when the p-latch closes. Released too
       late, the first capture gives Q = 0; released between the two, x1 and y1 stop between
       the rails and the first capture can leave Q at a middle level.
     - Medium
     - The Liberty has a recovery_rising and a removal_rising table of RESET_B, searched as a
       setup and a hold of the NAND input (datasheet, section 4.2), which a block's STA checks.
     - The arcs check of ``signoff run signoff/tspc_hs.toml`` re-simulates recovery and removal
       at one grid point, with the cell working there and disturbed 30 % short of it, at every
       corner. The case deck dffr_recovery (``make case-recovery``) releases RESET_B at the
       recovery time and 10 ps inside it at ss and ff and 125 C (datasheet, section 2.6):
       both captures gave Q = 1 at both release times, with Q below 0.4 % of VDD before the
       edge, in the run of this release.
   * - E2
     - A low RESET_B pulse shorter than the time that the NAND, the y1 pull-up and the x2
       pull-down need leaves some dynamic nodes set and others not, so Q can fall and rise
       again, or stop between the rails.
     - Medium
     - The Liberty has a min_pulse_width of RESET_B from a bisection of the pulse width
       (datasheet, section 4.2).
     - The arcs check of ``signoff run signoff/tspc_hs.toml`` at every corner: the cell is
       reset at the table's width and disturbed 30 % short of it.
   * - E3
     - The y1 pull-up of tspc_hs__dffr_1 adds its off current to y1 while y1 floats low with CLK
       high. Spot transients of the extracted cell at ff, 1.95 V and 125 C, outside the
       benches, put the 30 % move of y1 at 262.5 ns against 292.1 ns for tspc_hs__dff_1.
     - Low
     - The pull-up is 0.875 um wide and 0.18 um long, as the other pull-ups of nodes that float
       low.
     - The retention bench in the full configuration covers the cell at every corner at 125 C
       (datasheet, section 6.4). In the ``make retention`` run of this release y1 of
       tspc_hs__dffr_1 moved by 30 % of VDD after 185.7 ns at ff and 125 C (2.693 MHz), against
       200.0 ns for tspc_hs__dff_1 (2.500 MHz), both below the 10 MHz row, whose worst cell is
       still tspc_hs__nand2_nlatch_1 (5.551 MHz).
   * - E4
     - The output stage of tspc_hs__dff_4 is 3.1 to 3.3 times that of tspc_hs__dff_1, not four
       times, and one 0.905 um pull-down stack of y2 drives its five fingers, so at its rated
       16 fF its clock-to-Q is 30 to 44 ps slower than that of tspc_hs__dff_1 at 4 fF.
     - Low
     - None within the 20 sites of the area goal; the Liberty tables give the drive that the
       cell has (datasheet, section 2.5).
     - The kit comparison of the full configuration at 16 and 80 fF, where the row
       dff_speed holds the worst ratio of the four flip-flops. In the ``make compare`` run of this
       release the least D-to-Q ratio of tspc_hs__dff_4 to sky130_fd_sc_hs__dfxtp_4 was 0.865 to
       0.967, within the row at every corner and load.
   * - E5
     - The first layout of tspc_hs__dffr_1 joined its reset devices at the left edge to y1 and
       x2 over met1 wires across the cell, which added 1.3 fF of wiring to each of these nodes.
       Both lie on the path of the falling data edge, and the least D-to-Q ratio against
       sky130_fd_sc_hs__dfrtp_1 was 1.016 at ff and 4 fF, over the row dff_speed. The y1 wire
       also left a dynamic node under the met2 of a routed block.
     - High for the row, low for coupling
     - The x2 pull-down is 0.42 um and shares the x2 diffusion inside the core, and met1 now
       carries rst, a static net, to it; the y1 wire is 0.14 um wide on an inner track. The
       wiring of x2 fell from 2.05 to 0.93 fF and that of y1 to 2.00 fF (tspc_hs__dff_1: 0.75
       and 0.96 fF). The y1 wire is still a dynamic node under routed met2; a pull-up beside y1
       would need most of the cell placed again. The wires are LEF obstructions, so no met1
       route crosses them.
     - The kit comparison of the full configuration (datasheet, section 7): in the ``make compare`` run of
       this release the ratio of tspc_hs__dffr_1 is 0.850 to 0.955, the largest at ff and 4 fF
       (falling D 247.1 ps against 258.7 ps). The
       coupling of a routed met2 wire onto y1 is not covered yet: the coupling check of routed
       dynamic nets of the proof block is open in the pending list (plan:block_coupling).
   * - E6
     - A block that reads the tspc_hs LEF with the platform's own technology LEF drops the
       well pins VNB and VPB (ODB-0176), because that technology LEF has no nwell or pwell
       layer.
     - Low
     - The LEF form of the platform's merged hs LEF, met1 stubs at the rails, was tried and
       refused by the lef check of ``signoff run`` (datasheet, section 3), so the well layers
       stay and the central block keeps its copy of the technology LEF with the well layers
       added.
     - ``make block-central`` with that copy, and the lef check of both configurations.
   * - E7
     - With CLK stopped low and D high, y2 of tspc_hs__dff_2 and tspc_hs__dff_4 floats and, after
       tens of ms, settles where the off current of its two pull-ups meets that of its pull-down
       stack, near the middle of the supply, so the output inverter conducts. The tt Liberty of
       ``make lib-ext`` on this release gives 103 uW (dff_2) and 172 uW (dff_4) for that state,
       against 5.05 uW for tspc_hs__dff_1, and cell leakage figures of 25.8 and 43.0 uW against
       1.26 uW.
     - Medium, for blocks that stop the clock
     - None in this release. A stopped clock loses the dynamic state of every tspc_hs cell, and
       the datasheet says that the clock must not stop (section 4.1); the second pull-up of y2
       speeds the falling Q. A narrower or longer second pull-up would lower the state's
       current.
     - The leakage states of the Liberty, which the arcs check of ``signoff run
       signoff/tspc_hs.toml`` compares with ngspice within 1.35 times at every corner.



5. Findings on the Characterisation
===================================

The findings below were made on the Liberty of a release, after its sign-off.

.. list-table::
   :header-rows: 1
   :widths: 5 36 10 28 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - Holds and latch setups were judged 2 ns after the edge. Closer data edges left nodes
       mid-rail, and Q flipped within the 90 ns phase.
     - High
     - Q is also judged through the held phases (datasheet, section 4.2).
     - tests/held_phase.test
   * - F2
     - Runs began from DC one edge early. In steady clocking tspc_hs__nand2_nlatch_1 lost a rising
       A at its setup.
     - High
     - A full clock cycle starts each run; nand2 holds also follow a stored 1 (datasheet, 4.2).
     - tests/held_phase.test steady-1.1 to 1.4
   * - F3
     - The nand2 race raised CLK only after 90 ns low; after 2.5 ns, Q fell below VDD/2 at the
       0.823 ns max_transition (ff, 125 C).
     - Medium
     - A stimulus raises CLK after 1 ns low (datasheet, 6.1).
     - tests/clock_race.test race_short-1.1, 1.2
   * - F4
     - Datasheet 4.2 put the nand2 rising-edge dip at 12 % of VDD; at ss with 0.5 fF it crosses
       VDD/2 (4.2). 6.3 omitted that max_transition has no guard band.
     - Low
     - Both statements corrected (datasheet, 4.2, 6.3).
     - None: documents only.
