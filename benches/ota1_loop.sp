OTA1 loop gain inside stage one at trim codes 0 and 15

.include $ROOT/circuits/loop_values.sp
.include $ROOT/circuits/stage1.sp
.include $ROOT/circuits/stage2.sp

* The inductors close each DC path at DC only, so the operating point exists while every loop
* is open from a few hertz up.
.param lbig=1e9

* SUPPLIES, REFERENCES AND STATIC DAC LEVELS
* Stage one has a reference source of its own, which the common-mode test drives.
vdd vdd 0 {vdd}
vref vref 0 {vref}
vref1 vref1 0 dc {vref} ac 0
vinp vinp 0 dc 0.6 ac 0
vinn vinn 0 dc 0 ac 0
vg0 vg0 0 0.3

* STAGE ONE AT TRIM CODE 0
* The loop is opened between the amplifier outputs and the capacitor plates, which carry the
* next stage and the quantizer.
ib10 ib10 0 10u
rsp0 sp0 pinp0 50
rsn0 sn0 pinn0 50
xs0 pinp0 pinn0 vref1 0 vdd 0 0 0 0 0 ib10 outp0 outn0 cfp0 cfn0 vdd 0 stage1
vinjp0 cfp0 outp0 dc 0 ac 0
vinjn0 cfn0 outn0 dc 0 ac 0
iinjp0 0 cfp0 dc 0 ac 0
iinjn0 0 cfn0 dc 0 ac 0
xq0 cfp0 cfn0 vref vref 0 q0 qb0 vdd 0 strongarm
ib20 ib20 0 10u
xn0 cfp0 cfn0 vref vdd vdd 0 0 vdd 0 0 0 ib20 x2p0 x2n0 x2p0 x2n0 vdd 0 stage2

* STAGE ONE AT TRIM CODE 15
ib1f ib1f 0 10u
rspf spf pinpf 50
rsnf snf pinnf 50
xsf pinpf pinnf vref1 0 vdd 0 vdd vdd vdd vdd ib1f outpf outnf cfpf cfnf vdd 0 stage1
vinjpf cfpf outpf dc 0 ac 0
vinjnf cfnf outnf dc 0 ac 0
iinjpf 0 cfpf dc 0 ac 0
iinjnf 0 cfnf dc 0 ac 0
xqf cfpf cfnf vref vref 0 qf qbf vdd 0 strongarm
ib2f ib2f 0 10u
xnf cfpf cfnf vref vdd vdd 0 0 vdd 0 0 0 ib2f x2pf x2nf x2pf x2nf vdd 0 stage2

* DC PATHS THROUGH R1
* Stage two's output difference, low-passed far below the band, moves stage one's input pins
* against it, so both integrators have a DC operating point and every loop is open in band.
efb0 fs0 0 x2n0 x2p0 1
lfb0 fs0 fb0 {lbig}
rfb0 fb0 0 1
efbp0 sp0 vinp fb0 0 0.5
efbn0 sn0 vinn fb0 0 -0.5
efbf fsf 0 x2nf x2pf 1
lfbf fsf fbf {lbig}
rfbf fbf 0 1
efbpf spf vinp fbf 0 0.5
efbnf snf vinn fbf 0 -0.5

* STAGE ONE FOR THE DC GAIN
* At DC stage two's loop is open on this bench, so its input would load x1 with R12 and its own
* divider in series. In the modulator stage two's loop holds its virtual grounds, so the DC load
* is R12 into 0.3 V, which this copy gets.
ib1g ib1g 0 10u
rspg spg pinpg 50
rsng sng pinng 50
xsg pinpg pinng vref1 0 vdd 0 vdd 0 0 0 ib1g outpg outng outpg outng vdd 0 stage1
xqg outpg outng vref vref 0 qg qbg vdd 0 strongarm
xr12pg outpg vg0 0 rppd w=1u l={r12_l}
xr12ng outng vg0 0 rppd w=1u l={r12_l}
efbg fsg 0 outng outpg 1
lfbg fsg fbg {lbig}
rfbg fbg 0 1
efbpg spg vinp fbg 0 0.5
efbng sng vinn fbg 0 -0.5

* KLU: with sparse 1.3's pivot order the matrix of this deck fills in about threefold and its
* factoring took about four fifths of the run; KLU gives the same figures in about a tenth of the
* time.
.options klu

.control
op

* OPERATING POINT
let vg_diff_mv_0 = 1000*(v(xs0.sp)-v(xs0.sn))
let out_diff_v_0 = v(outp0)-v(outn0)
let vg_diff_mv_f = 1000*(v(xsf.sp)-v(xsf.sn))
let out_diff_v_f = v(outpf)-v(outnf)
let vg_diff_mv_g = 1000*(v(xsg.sp)-v(xsg.sn))
let out_diff_v_g = v(outpg)-v(outng)

* OWN GAIN OF THE OTA
* At 1 Hz the capacitors are open and the DC path is too weak to matter, so the gain from the input
* pins to the outputs is A(0) times the divider that R1, Rd1 and Roff form at the virtual ground.
* R1 and Rd1 are 20 and 19 units of one array, Roff is 40 R1 at the same width and the series
* switches match in Ron/R, so dividing by 20:19:800 gives A(0) without reaching inside.
alter @vinp[acmag]=0.5
alter @vinn[acmag]=0.5
alter @vinn[acphase]=180
ac lin 1 1 1
let divider = (1/20)/(1/20 + 1/19 + 1/800)
let a0 = db((v(outpg)-v(outng))/(v(pinpg)-v(pinng))/divider)
alter @vinp[acmag]=0
alter @vinn[acmag]=0

* DIFFERENTIAL LOOP, VOLTAGE INJECTION
alter @vinjp0[acmag]=0.5
alter @vinjn0[acmag]=0.5
alter @vinjn0[acphase]=180
alter @vinjpf[acmag]=0.5
alter @vinjnf[acmag]=0.5
alter @vinjnf[acphase]=180
ac dec 20 1k 2g
let tv0 = -(v(outp0)-v(outn0))/(v(cfp0)-v(cfn0))
let tvf = -(v(outpf)-v(outnf))/(v(cfpf)-v(cfnf))
alter @vinjp0[acmag]=0
alter @vinjn0[acmag]=0
alter @vinjpf[acmag]=0
alter @vinjnf[acmag]=0

* DIFFERENTIAL LOOP, CURRENT INJECTION
alter @iinjp0[acmag]=0.5
alter @iinjn0[acmag]=0.5
alter @iinjn0[acphase]=180
alter @iinjpf[acmag]=0.5
alter @iinjnf[acmag]=0.5
alter @iinjnf[acphase]=180
ac dec 20 1k 2g
let ia0 = -(i(vinjp0)-i(vinjn0))
let ti0 = -ia0/(ia0+1)
let tv0 = ac2.tv0
let t0 = (tv0*ti0-1)/(tv0+ti0+2)
let tdb0 = db(t0)
let tph0 = 180/pi*cph(t0)
meas ac ugf_dm0 when tdb0=0 fall=last
meas ac ph_dm0 find tph0 when tdb0=0 fall=last
let pm_dm0 = ph_dm0 - 360*floor(ph_dm0/360) - 180
let iaf = -(i(vinjpf)-i(vinjnf))
let tif = -iaf/(iaf+1)
let tvf = ac2.tvf
let tf = (tvf*tif-1)/(tvf+tif+2)
let tdbf = db(tf)
let tphf = 180/pi*cph(tf)
meas ac ugf_dmf when tdbf=0 fall=last
meas ac ph_dmf find tphf when tdbf=0 fall=last
let pm_dmf = ph_dmf - 360*floor(ph_dmf/360) - 180
alter @iinjp0[acmag]=0
alter @iinjn0[acmag]=0
alter @iinjpf[acmag]=0
alter @iinjnf[acmag]=0

* COMMON-MODE LOOP FROM THE REFERENCE
* The CMFB loop closes inside the amplifier, from its outputs through the sense resistors to the
* CMFB pair, so no port cuts it. The reference drives the other gate of that pair, so its
* closed-loop gain H to the output common mode is T/(1+T) of the CMFB loop, and T = H/(1-H).
* The sense capacitors divide against the CMFB gate, which lifts H to about 1.08 near the crossover
* and makes this margin read 3 to 4 degrees below a cut at the CMFB series resistor. What vref also
* feeds through Roff, Rd1 and the test divider reaches the amplifier only as input common mode.
alter @vref1[acmag]=1
ac dec 20 1k 2g
let h0 = (v(outp0)+v(outn0))/2
let tc0 = h0/(1-h0)
let tdb0 = db(tc0)
let tph0 = 180/pi*cph(tc0)
meas ac ugf_cm0 when tdb0=0 fall=last
meas ac ph_cm0 find tph0 when tdb0=0 fall=last
let pm_cm0 = ph_cm0 - 360*floor(ph_cm0/360) - 180
let hf = (v(outpf)+v(outnf))/2
let tcf = hf/(1-hf)
let tdbf = db(tcf)
let tphf = 180/pi*cph(tcf)
meas ac ugf_cmf when tdbf=0 fall=last
meas ac ph_cmf find tphf when tdbf=0 fall=last
let pm_cmf = ph_cmf - 360*floor(ph_cmf/360) - 180
alter @vref1[acmag]=0

* FIGURES
let a0 = ac1.a0
let vg_diff_mv_g = op1.vg_diff_mv_g
let out_diff_v_g = op1.out_diff_v_g
echo "dc gain at 1 Hz, next stage as R12 into 0.3 V"
echo "dc_gain_db = $&a0"
echo "vg_diff_mv = $&vg_diff_mv_g"
echo "out_diff_v = $&out_diff_v_g"
let vg_diff_mv_0 = op1.vg_diff_mv_0
let out_diff_v_0 = op1.out_diff_v_0
let pm_dm0 = ac3.pm_dm0
let ugf_mhz_0 = ac3.ugf_dm0/1e6
let pm_cm0 = ac4.pm_cm0
echo "trim code 0"
echo "pm_deg = $&pm_dm0"
echo "cm_pm_deg = $&pm_cm0"
echo "ugf_mhz = $&ugf_mhz_0"
echo "vg_diff_mv = $&vg_diff_mv_0"
echo "out_diff_v = $&out_diff_v_0"
let vg_diff_mv_f = op1.vg_diff_mv_f
let out_diff_v_f = op1.out_diff_v_f
let pm_dmf = ac3.pm_dmf
let ugf_mhz_f = ac3.ugf_dmf/1e6
let pm_cmf = ac4.pm_cmf
echo "trim code 15"
echo "pm_deg = $&pm_dmf"
echo "cm_pm_deg = $&pm_cmf"
echo "ugf_mhz = $&ugf_mhz_f"
echo "vg_diff_mv = $&vg_diff_mv_f"
echo "out_diff_v = $&out_diff_v_f"

* LOOP CURVES FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata ota1_loop_dm.txt ac3.tdb0 ac3.tph0 ac3.tdbf ac3.tphf
wrdata ota1_loop_cm.txt ac4.tdb0 ac4.tph0 ac4.tdbf ac4.tphf
.endc
.end
