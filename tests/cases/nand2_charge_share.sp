* nand2_charge_share.sp: droop of the NAND node x onto the stack node m1
*
* A first cycle with A = B = 1 discharges x, m1 and m2. In the rise case A and
* B are low through the precharge, CLK rises with x floating high, and A rises
* in the high phase with B low. In the held case A stays high through the
* precharge and the evaluation with B low. Both cases run on the extracted
* cell and on a copy whose m1 precharge device has its gate tied to VPWR. The
* droop is VDD less the lowest v(x) while CLK is high. Run with: make case-share

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include extracted/tspc_hs__nand2_nlatch_1.spice
.include share/tspc_hs__nand2_nlatch_1_defeated.spice
.param vdd=1.6
.temp 100

* Supplies and inputs
vdd vpwr 0 {vdd}
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd} 7n {vdd} 7.05n 0 12n 0 12.05n {vdd} 22n {vdd} 22.05n 0)
vb b 0 pwl(0 {vdd} 7n {vdd} 7.05n 0)
varise arise 0 pwl(0 {vdd} 7n {vdd} 7.05n 0 15n 0 15.05n {vdd})
vahold ahold 0 {vdd}

* Cells
xrise         arise b clk 0 0 vpwr vpwr qrise         tspc_hs__nand2_nlatch_1
xhold         ahold b clk 0 0 vpwr vpwr qhold         tspc_hs__nand2_nlatch_1
xrise_defeat  arise b clk 0 0 vpwr vpwr qrise_defeat  tspc_hs__nand2_nlatch_1_defeated
xhold_defeat  ahold b clk 0 0 vpwr vpwr qhold_defeat  tspc_hs__nand2_nlatch_1_defeated
crise         qrise        0 2f
chold         qhold        0 2f
crise_defeat  qrise_defeat 0 2f
chold_defeat  qhold_defeat 0 2f

.tran 5p 22n
.control
set num_threads=1
run

meas tran supply find v(vpwr) at=12n

* Droop while CLK is high
meas tran rise_low             min  v(xrise.x)             from=12.05n to=22n
meas tran hold_low             min  v(xhold.x)             from=12.05n to=22n
meas tran rise_defeat_low      min  v(xrise_defeat.x)      from=12.05n to=22n
meas tran hold_defeat_low      min  v(xhold_defeat.x)      from=12.05n to=22n
meas tran rise_before_a        find v(xrise.x)             at=14.9n
meas tran rise_defeat_before_a find v(xrise_defeat.x)      at=14.9n
meas tran rise_m1              find v(xrise.m1)            at=12n
meas tran hold_m1              find v(xhold.m1)            at=12n
meas tran rise_defeat_m1       find v(xrise_defeat.m1)     at=12n
meas tran hold_defeat_m1       find v(xhold_defeat.m1)     at=12n
let droop_rise        = supply - rise_low
let droop_hold        = supply - hold_low
let droop_rise_defeat = supply - rise_defeat_low
let droop_hold_defeat = supply - hold_defeat_low
echo "droop_x = $&droop_rise A rising, m1 precharged, m1 at rising CLK $&rise_m1, x before A $&rise_before_a"
echo "droop_x = $&droop_hold A held high, m1 precharged, m1 at rising CLK $&hold_m1"
echo "droop_x = $&droop_rise_defeat A rising, m1 precharge tied off, m1 at rising CLK $&rise_defeat_m1, x before A $&rise_defeat_before_a"
echo "droop_x = $&droop_hold_defeat A held high, m1 precharge tied off, m1 at rising CLK $&hold_defeat_m1"

* First evaluation must have pulled x low
meas tran x_evaluated find v(xrise.x) at=6.9n
echo "x_after_first_evaluation = $&x_evaluated"
.endc
.end
