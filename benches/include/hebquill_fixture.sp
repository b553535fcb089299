* Hebquill on its bench: supply ramp, reference, clock, trim code 8 and loads
* The including deck defines tstop and enable and drives inp_source, inn_source and test_source.
.include $ROOT/circuits/loop_values.sp
.include $ROOT/circuits/stage1.sp
.include $ROOT/circuits/stage2.sp
.include $ROOT/circuits/hebquill.sp

* SUPPLY, REFERENCE AND CLOCK
* Supply and reference sit at the pins with no series impedance. Through 1 ohm, or 10 ohm for the
* reference, ngspice's step control failed at that node in about one run in three.
vsupply vdd 0 pwl(0 0 200n {vdd})
vref_source vref 0 {vref}
* The clock is held low for the first enable periods, until the bias is up at every corner (0.9 us
* after the ramp starts at ss_cold), as the microcontroller enables the converter after power-good.
* Clocked from the start, the comparators decided on an unbiased x1 near zero and left latches
* metastable through the start-up.
vclock clk_source 0 pulse(0 {vdd} {enable * tclk} 50p 50p {tclk/2 - 50p} {tclk})
rclock clk_source clk 50

* PINS THROUGH 50 OHM
rinp inp_source vinp 50
rinn inn_source vinn 50
rtest test_source test 50

* DEVICE, TRIM CODE 8 ON BOTH STAGES
xdut vinp vinn vref clk test vdd 0 0 0 vdd 0 0 0 y1 y2_3 y2_2 y2_1 y2_0 vdd 0 hebquill

* CANCELLATION LOGIC INPUTS
cy1 y1 0 5f
cy23 y2_3 0 5f
cy22 y2_2 0 5f
cy21 y2_1 0 5f
cy20 y2_0 0 5f

* STEP CONTROL
* Gear integration, because the trapezoidal rule rings on the stiff nodes of this circuit (the MIM
* capacitors' series resistance and the logic outputs) and then fails its own error test. The pacer
* holds the step short where latches regenerate and the retiming edge switches, so the ceiling
* only bounds the quiet part of each period. step_scale scales both, for the step check.
.options method=gear rshunt=1e11
.param step_scale = 1
.include $ROOT/benches/include/step_pacer.sp
.tran 0.25n {tstop} 0 {0.5n * step_scale}
.save v(y1) v(y2_3) v(y2_2) v(y2_1) v(y2_0) i(vsupply) i(vref_source) v(vdd)
+ v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.ib1) v(xdut.ib2)
