* nand2_rising_glitch.sp: Q and y at the rising CLK edge with A = B = 1
*
* A first cycle evaluates A&B = 1, so y and Q hold 1 through the low phase.
* At the next rising edge the latch foot turns on while x is still high, and y
* falls until the NAND stack pulls x down. The lowest v(Q) and v(y) in the
* 5 ns after that edge are printed for each clock slew, the 20 % to 80 % slew
* of a straight ramp. Run with: make case-glitch

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.include extracted/tspc_hs__nand2_nlatch_1.spice
.param vdd=1.95
.param slew=0.3n
.param ramp={slew/0.6}
.temp 125

vdd vpwr 0 {vdd}
vclk clk 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 7n {vdd} {7n+ramp} 0 12n 0 {12n+ramp} {vdd} 22n {vdd})
xcell vpwr vpwr clk 0 0 vpwr vpwr q tspc_hs__nand2_nlatch_1
cq q 0 4f

.tran 4p 22n
.control
set num_threads=1
foreach s 0.05n 0.1n 0.2n 0.3n 0.5n 1n
  alterparam slew=$s
  reset
  run
  meas tran q_min min v(q) from=12n to=17n
  meas tran y_min min v(xcell.y) from=12n to=17n
  echo "slew $s q_min $&q_min y_min $&y_min"
end
.endc
.end
