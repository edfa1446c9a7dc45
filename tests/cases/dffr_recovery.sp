* dffr_recovery.sp: release of RESET_B at the recovery time of tspc_hs__dffr_1
*
* D is high and RESET_B low, so Q is 0. RESET_B rises before the rising CLK
* edge at 5 ns by the recovery time of the Liberty's first grid point (10 ps
* edges), and then by 10 ps less. At the recovery time the first capture must
* give Q = 1; 10 ps inside it Q may also stay 0, but must not stop between the
* rails. The next rising edge at 9 ns must capture D = 1. make case-recovery
* puts in the corner, VDD and both release times, from the corner's Liberty
* of the cell, and runs the deck at 125 C.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include extracted/tspc_hs__dffr_1.spice
.param vdd=VDD
.param release=RECOVERY
.param ramp={10p/0.6}
.temp 125

vdd vpwr 0 {vdd}
vclk clk 0 pwl(0 0 {5n-ramp/2} 0 {5n+ramp/2} {vdd} 7n {vdd} {7n+ramp} 0 {9n-ramp/2} 0 {9n+ramp/2} {vdd})
vrst rst 0 pwl(0 0 {5n-release-ramp/2} 0 {5n-release+ramp/2} {vdd})
vd d 0 {vdd}
xdff d clk rst 0 0 vpwr vpwr q tspc_hs__dffr_1
cq q 0 4f

.tran 2p 11n 0 10p
.control
set num_threads=1
foreach release RECOVERY INSIDE
  alterparam release=$release
  reset
  run
  meas tran q_before max v(q) from=1n to=5n
  meas tran q_first find v(q) at=6.5n
  meas tran q_second find v(q) at=10.5n
  echo "CORNER release $release q_before $&q_before q_first $&q_first q_second $&q_second"
end
.endc
.end
