Stage one in its own first-order loop: DAC1's edge timing (alpha) at three input levels

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/loop_values.sp
.param tclk = 31.25n
.param settle = 4
.param measured = 12
.param segment = {(settle + measured)*tclk}
.param change = {tclk/2}
.param op_level = $OP_LEVEL
.param level0 = -0.4
.param level1 = 0
.param level2 = 0.4

* SUPPLIES, REFERENCE AND CLOCK
vdd vdd 0 {vdd}
vref vref 0 {vref}
vg0 vg0 0 0.3
vclock clksrc 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2 - 50p} {tclk})
rclock clksrc clk 50

* INPUT LEVELS IN FULL-SCALE UNITS
* The operating point is taken at the input that balances d1 low, which the driver works out from
* this corner's R1, Rd1 and Roff, so the DC path holds next to no correction through the run. Each
* level starts at a falling clock edge, away from the sampling edges.
vinp vinp 0 pwl(0 {0.3 + 0.3*op_level} {change} {0.3 + 0.3*op_level} {change + 1n} {0.3 + 0.3*level0}
+ {change + segment} {0.3 + 0.3*level0} {change + segment + 1n} {0.3 + 0.3*level1}
+ {change + 2*segment} {0.3 + 0.3*level1} {change + 2*segment + 1n} {0.3 + 0.3*level2})
vinn vinn 0 pwl(0 {0.3 - 0.3*op_level} {change} {0.3 - 0.3*op_level} {change + 1n} {0.3 - 0.3*level0}
+ {change + segment} {0.3 - 0.3*level0} {change + segment + 1n} {0.3 - 0.3*level1}
+ {change + 2*segment} {0.3 - 0.3*level1} {change + 2*segment + 1n} {0.3 - 0.3*level2})
rsp sp pinp 50
rsn sn pinn 50

* STAGE ONE, CODE 8, WITH ITS QUANTIZER AND RETIMER
* Zero-volt sources tie the capacitor plates to the amplifier outputs, as in the fixed-pattern run.
ib1 ib1 0 10u
xs1 pinp pinn vref 0 y1 y1b vdd 0 0 0 ib1 x1p x1n cfp cfn vdd 0 stage1
vcp cfp x1p 0
vcn cfn x1n 0
xq1 x1p x1n vref vref clk_cmp q1 q1b vdd 0 strongarm
xret clk clk_cmp q1 q1b q23 q22 q21 q20 y1pin y1 y1b y23 y22 y21 y20 vdd 0 retimer

* LOADS
* Stage two's loop holds its virtual grounds at 0.3 V, so x1 sees R12 into 0.3 V. The flash
* comparators load the clock buffer and decide the same way every clock.
xr12p x1p vg0 0 rppd w=1u l={r12_l}
xr12n x1n vg0 0 rppd w=1u l={r12_l}
xq23 fp fn vref vref clk_cmp q23 q23b vdd 0 strongarm
xq22 fp fn vref vref clk_cmp q22 q22b vdd 0 strongarm
xq21 fp fn vref vref clk_cmp q21 q21b vdd 0 strongarm
xq20 fp fn vref vref clk_cmp q20 q20b vdd 0 strongarm
vfp fp 0 0.65
vfn fn 0 0.55
xwclk clk_cmp 0 cparasitic c=15f   ; the top level's route estimates
xwy1 y1pin 0 cparasitic c=15f
cy1 y1pin 0 5f   ; cancellation logic input
xwy1r y1 0 cparasitic c=10f    ; retimer to DAC1, both rails
xwy1rb y1b 0 cparasitic c=10f

* DC PATH THROUGH R1
* It sets x1 near zero at the operating point and then holds its correction, because the inductor
* keeps its current over the run.
efb fs 0 x1n x1p 1
lfb fs fb 1e9
rfb fb 0 1
efbp sp vinp fb 0 0.5
efbn sn vinn fb 0 -0.5
.ic v(y1)=0 v(y1b)={vdd}

* STEP CONTROL
* Gear integration, because the trapezoidal rule rings on the latch and steering-gate nodes. The
* truncation test runs at trtol 1: at ngspice's default of 7 alpha came out 0.0016 (50 ps) lower at
* tt. DAC1's edge charge comes from the fixed-pattern run (dac1_pattern.sp), not from this one.
.options klu method=gear trtol=1
.tran 0.25n {2*tclk + 3*segment} 0 0.25n
.save v(clk_cmp) v(y1) v($DAC1_GATE0) v($DAC1_GATE1)

.control
run
set wr_singlescale
set wr_vecnames
wrdata stage1_loop.dat v(clk_cmp) v(y1) v($DAC1_GATE0) v($DAC1_GATE1)
.endc
.end
