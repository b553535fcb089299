Stage-one input-referred noise at trim code 8, an estimate from .noise

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/loop_values.sp
.include $ROOT/circuits/stage2.sp

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vref vref 0 {vref}
ib1 ib1 0 10u
ib2 ib2 0 10u

* INPUTS AT THE STATIC DAC LEVEL
vinp vinp 0 dc 0.6 ac 1
vinn vinn 0 dc 0
rsp sp pinp 50
rsn sn pinn 50

* STAGE ONE, D1 HIGH, CODE 8, WITH ITS LOADS
xs1 pinp pinn vref 0 vdd 0 vdd 0 0 0 ib1 x1p x1n x1p x1n vdd 0 stage1
xq1 x1p x1n vref vref 0 q1 qb1 vdd 0 strongarm
xs2 x1p x1n vref vdd vdd 0 0 vdd 0 0 0 ib2 x2p x2n x2p x2n vdd 0 stage2

* DC PATH THROUGH R1
* Stage two's output difference, low-passed far below the band, moves the input pins against it.
* At 100 Hz the path has a loop gain of about 1e-5, so it leaves the noise alone.
efb fs 0 x2n x2p 1
lfb fs fb 1e9
rfb fb 0 1 noisy=0
efbp sp vinp fb 0 0.5
efbn sn vinn fb 0 -0.5

* KLU gives wrong .noise results, so this deck keeps the sparse solver.
.options sparse

.control
noise v(x1p,x1n) vinp dec 20 100 250k 1
setplot noise2
let vn_uv = inoise_total*1e6
echo "noise1_uv_rms = $&vn_uv"
.endc
.end
