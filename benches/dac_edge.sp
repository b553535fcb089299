DAC1 element switching in stage one, dead time between the steering gates on both edges
.include $ROOT/circuits/loop_values.sp
.include $ROOT/circuits/stage1.sp
.include $ROOT/circuits/stage2.sp
.param tclk = 31.25n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vref 0 {vref}
ib1 ib1 0 10u
ib2 ib2 0 10u

* INPUTS
* The operating point is taken at the static level of d1 low, then both pins move to zero input
* before the first edge, so the integrator swings about 70 mV while d1 toggles.
vinp vinp 0 pwl(0 0 0.5n 0 1.5n 0.3)
vinn vinn 0 pwl(0 0.6 0.5n 0.6 1.5n 0.3)
rsp sp pinp 50
rsn sn pinn 50

* DATA AND ITS COMPLEMENT FROM TWO RETIMING LATCH OUTPUTS
vdata dsrc 0 pulse(0 {vdd} 2n 100p 100p {tclk/2 - 100p} {tclk})
xdrv d dsrc vdd 0 sg13g2_buf_1
vdatab dsrcb 0 pulse({vdd} 0 2n 100p 100p {tclk/2 - 100p} {tclk})
xdrvb db dsrcb vdd 0 sg13g2_buf_1

* STAGE ONE, CODE 8, AND ITS LOADS
* The amplifier holds the virtual grounds that the steering switches see, as in the modulator.
xdut pinp pinn vref 0 d db vdd 0 0 0 ib1 x1p x1n x1p x1n vdd 0 stage1
xq1 x1p x1n vref vref 0 q1 qb1 vdd 0 strongarm
xnext x1p x1n vref vdd vdd 0 0 vdd 0 0 0 ib2 x2p x2n x2p x2n vdd 0 stage2

* DC PATH THROUGH R1
* It sets the operating point and then holds its correction, because the inductor keeps its
* current over the run.
efb fs 0 x2n x2p 1
lfb fs fb 1e9
rfb fb 0 1
efbp sp vinp fb 0 0.5
efbn sn vinn fb 0 -0.5

.csparam tclk = {tclk}
.csparam supply = {vdd}
* KLU: with sparse 1.3's pivot order the matrix of this deck fills in about threefold and its
* factoring took about three quarters of the run; KLU gives the same figures in a fifth of the time.
.options klu

.tran 5p 52n
.save v(d) v(xdut.xdac.g0) v(xdut.xdac.g1)

.control
run
* The steering gates are inside the stage, so they are read as schematic nodes; the edges are too
* short for the pins or the outputs to resolve.
* A steering switch is surely off once its gate is below its source at 0.3 V.
let off_level = 0.3
let start = tclk + 2n - 5n
meas tran g0_off when v(xdut.xdac.g0)=$&off_level fall=1 from=$&start
meas tran g1_on when v(xdut.xdac.g1)=$&off_level rise=1 from=$&start
meas tran g1_off when v(xdut.xdac.g1)=$&off_level fall=1 from=$&g1_on
meas tran g0_on when v(xdut.xdac.g0)=$&off_level rise=1 from=$&g1_off
let dead_ps = (g0_on - g1_off)*1e12
print dead_ps
let dead_ps = (g1_on - g0_off)*1e12
print dead_ps

* EDGE SKEW
* The steering moves at the middle of each dead time. A later move on one edge than on the other
* lengthens every pulse of one sign, an error that follows the transition density.
let half = supply/2
let before_fall = g1_off - 1n
let before_rise = g0_off - 1n
meas tran d_fall when v(d)=$&half fall=1 from=$&before_fall
meas tran d_rise when v(d)=$&half rise=1 from=$&before_rise
let skew_ps = ((g1_off + g0_on)/2 - d_fall - (g0_off + g1_on)/2 + d_rise)*1e12
print skew_ps
.endc
.end
