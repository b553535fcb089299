Stage-one input-referred noise at trim code 8, an estimate from .noise

.include $ROOT/circuits/loop_values.sp
.include $ROOT/circuits/stage1.sp
.include $ROOT/circuits/stage2.sp
.options sparse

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

* STAGE ONE, D1 HIGH, CODE 8
xdut pinp pinn vref 0 vdd 0 vdd 0 0 0 ib1 x1p x1n x1p x1n vdd 0 stage1

* LOADS
xq1 x1p x1n vref vref 0 q1 qb1 vdd 0 strongarm
xnext x1p x1n vref vdd vdd 0 0 vdd 0 0 0 ib2 x2p x2n x2p x2n vdd 0 stage2

* DC PATH THROUGH R1
* Stage two's output difference, low-passed far below the band, moves the input pins against it.
* At 100 Hz the path has a loop gain of about 1e-5, so it leaves the noise alone.
efb fs 0 x2n x2p 1
lfb fs fb 1e9
rfb fb 0 1 noisy=0
efbp sp vinp fb 0 0.5
efbn sn vinn fb 0 -0.5

.control
op
let vg_diff_mv = 1000*(v(xdut.sp)-v(xdut.sn))
let out_diff_v = v(x1p)-v(x1n)

* Full-scale headroom: the DC path moves the pins until DAC1 balances the input, so their shift past
* +FS, over the 0.6 V that +FS puts across the two R1, is the DAC1 current left in % of the full-scale
* input current. The ports show only the difference, so both sides share this figure.
let fs_margin = 100*(v(pinp)-v(pinn)-vref)/vref

* A decade sweep ends at its last point below 250 kHz (224 kHz at 20 points a decade), so the
* sweep is linear and ends at the band edge.
noise v(x1p,x1n) vinp lin 2500 100 250k 1
setplot noise2
let vn_uv = inoise_total*1e6
echo "vn_uv = $&vn_uv"
setplot op1
echo "vg_diff_mv = $&vg_diff_mv"
echo "out_diff_v = $&out_diff_v"
echo "fs_margin_pct = $&fs_margin"

* NOISE DENSITY FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata noise1_density.txt noise1.inoise_spectrum noise1.onoise_spectrum
.endc
.end
