Stage one on fixed decision patterns: DAC1 edge charge at three input levels and two x1 positions

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/loop_values.sp
.param tclk = 31.25n

* SUPPLIES, REFERENCE AND CLOCK
vdd vdd 0 {vdd}
vref vref 0 {vref}
vg0 vg0 0 0.3
vclock clksrc 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2 - 50p} {tclk})
rclock clksrc clk 50

* PATTERN
* The driver writes the pin levels, Q1's reference pair and the currents at the virtual grounds:
* - vinp and vinn hold the pins at the operating level, then at each segment's input level.
* - itakep and itaken take the input's DC current off at the virtual grounds, so the balanced
*   pattern holds x1 in place at every level; a short pulse in each segment's first clock moves
*   x1 to that segment's position.
* - vq1refp and vq1refn offset Q1's reference pair by 0.75 V against the pattern's next bit, so Q1
*   decides the pattern whatever x1 is, with its inputs on x1 as in the loop.
.include $PATTERN
rsp sp pinp 50
rsn sn pinn 50

* STAGE ONE, CODE 8, WITH ITS QUANTIZER AND RETIMER
* Zero-volt sources between the amplifier outputs and the capacitor plates read the current into
* each integrating capacitor.
ib1 ib1 0 10u
xs1 pinp pinn vref 0 y1 y1b vdd 0 0 0 ib1 x1p x1n cfp cfn vdd 0 stage1
vcp cfp x1p 0
vcn cfn x1n 0
xq1 x1p x1n q1refp q1refn clk_cmp q1 q1b vdd 0 strongarm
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
* As the loop run of stage one: Gear, and the truncation test at trtol 1, because the edge charges
* are a few fC against about 500 fC of DAC1 charge a clock.
.options klu method=gear trtol=1
.tran 0.25n $STOP_TIME 0 0.25n
.save v(clk_cmp) v(y1) v($DAC1_GATE0) v($DAC1_GATE1) i(vcp) i(vcn) v(xs1.sp) v(xs1.sn) v(x1p) v(x1n)

.control
run
set wr_singlescale
set wr_vecnames
wrdata dac1_pattern.dat v(clk_cmp) v(y1) v($DAC1_GATE0) v($DAC1_GATE1) i(vcp) i(vcn)
+ v(xs1.sp) v(xs1.sn) v(x1p) v(x1n)
.endc
.end
