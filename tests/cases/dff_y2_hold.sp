* dff_y2_hold.sp: stored 1 of tspc_hs__dff_1 with CLK stopped low
*
* The flip-flop takes D = 1 at a rising edge, so y2 is low and floats once
* CLK falls. D then falls and CLK stays low, which leaves y2 with its pull-up
* PMOS off and leaking. The deck prints the time from the falling edge until
* y2 has risen by 30 % of VDD and until Q has fallen below VDD / 2, at ff,
* 1.95 V and 125 C, where leakage is highest. Run with: make case-hold

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include extracted/tspc_hs__dff_1.spice
.param vdd=1.95
.temp 125

vdd vpwr 0 {vdd}
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
vd d 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
xdff d clk 0 0 vpwr vpwr q tspc_hs__dff_1
cq q 0 4f

.tran 20p 3u 0 1n
.control
set num_threads=1
run
meas tran q_stored find v(q) at=4n
meas tran y2_moved when v(xdff.y2)=0.585 rise=1
meas tran q_lost when v(q)=0.975 fall=1
let y2_hold_ns = (y2_moved - 4.05n) * 1e9
let q_hold_ns = (q_lost - 4.05n) * 1e9
echo "q_stored = $&q_stored"
echo "y2_hold_ns = $&y2_hold_ns"
echo "q_hold_ns = $&q_hold_ns"
.endc
.end
