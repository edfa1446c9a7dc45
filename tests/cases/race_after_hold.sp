* race_after_hold.sp: p-latch into n-latch, falling-edge race judged twice
*
* The p-latch passes D = 1 while CLK is low, then D falls while CLK is high.
* At the falling CLK edge the p-latch opens and the n-latch closes, so a slow
* edge lets the new 0 race into the n-latch. Q is read 2 ns after the edge and
* again at the end of a 50 ns held phase. Run with: make case-race

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include signoff/central/netlists/tspc_hs__nlatch_1.spice
.include signoff/central/netlists/tspc_hs__platch_1.spice
.param slew=0.3n
.param ramp={slew/0.6}
.temp 125

vdd vpwr 0 1.95
vclk clk 0 pwl(0 0 5n 0 {5n+ramp} 1.95 20n 1.95 {20n+ramp} 0 70n 0)
vd d 0 pwl(0 1.95 10n 1.95 10.05n 0)
xp d clk 0 0 vpwr vpwr m tspc_hs__platch_1
xn m clk 0 0 vpwr vpwr q tspc_hs__nlatch_1
cq q 0 2f

.tran 20p 71n
.control
foreach s 0.2n 0.3n 0.4n 0.5n 1n
  alterparam slew=$s
  reset
  run
  meas tran q_edge find v(q) at=22n
  meas tran q_held find v(q) at=69n
  echo "slew $s q_after_edge $&q_edge q_after_hold $&q_held"
end
.endc
.end
