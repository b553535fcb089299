OTA2 loop gain inside stage two at trim codes 0 and 15

.include $ROOT/circuits/loop_values.sp
.include $ROOT/circuits/stage2.sp

* The inductors close each DC path at DC only, so the operating point exists while every loop
* is open from a few hertz up.
.param lbig=1e9

* SUPPLIES, REFERENCES AND STAGE-ONE OUTPUT LEVELS
* Two DAC elements high and two low, so x1 sits at 0.6 V on both sides.
vdd vdd 0 {vdd}
vref vref 0 {vref}
vinp vinp 0 dc 0.6 ac 0
vinn vinn 0 dc 0.6 ac 0

* FLASH REFERENCES
* The ladder taps of the modulator, held stiff; with the clock low they only set the comparators'
* operating point.
eref1 ref1 0 vdd 0 0.4217
eref2 ref2 0 vdd 0 0.4739
eref3 ref3 0 vdd 0 0.5261
eref4 ref4 0 vdd 0 0.5783

* STAGE TWO AT TRIM CODE 0
* The loop is opened between the amplifier outputs and the capacitor plates, which carry the
* four flash comparators.
ib0 ib0 0 10u
rsp0 sp0 pinp0 50
rsn0 sn0 pinn0 50
xs0 pinp0 pinn0 vref vdd vdd 0 0 0 0 0 0 ib0 outp0 outn0 cfp0 cfn0 vdd 0 stage2
vinjp0 cfp0 outp0 dc 0 ac 0
vinjn0 cfn0 outn0 dc 0 ac 0
iinjp0 0 cfp0 dc 0 ac 0
iinjn0 0 cfn0 dc 0 ac 0
xq30 cfp0 cfn0 ref4 ref1 0 q30 qb30 vdd 0 strongarm
xq20 cfp0 cfn0 ref3 ref2 0 q20 qb20 vdd 0 strongarm
xq10 cfp0 cfn0 ref2 ref3 0 q10 qb10 vdd 0 strongarm
xq00 cfp0 cfn0 ref1 ref4 0 q00 qb00 vdd 0 strongarm

* STAGE TWO AT TRIM CODE 15
ibf ibf 0 10u
rspf spf pinpf 50
rsnf snf pinnf 50
xsf pinpf pinnf vref vdd vdd 0 0 vdd vdd vdd vdd ibf outpf outnf cfpf cfnf vdd 0 stage2
vinjpf cfpf outpf dc 0 ac 0
vinjnf cfnf outnf dc 0 ac 0
iinjpf 0 cfpf dc 0 ac 0
iinjnf 0 cfnf dc 0 ac 0
xq3f cfpf cfnf ref4 ref1 0 q3f qb3f vdd 0 strongarm
xq2f cfpf cfnf ref3 ref2 0 q2f qb2f vdd 0 strongarm
xq1f cfpf cfnf ref2 ref3 0 q1f qb1f vdd 0 strongarm
xq0f cfpf cfnf ref1 ref4 0 q0f qb0f vdd 0 strongarm

* DC PATHS THROUGH R12
* The output difference, low-passed far below the band, moves the input pins against it.
efb0 fs0 0 outn0 outp0 1
lfb0 fs0 fb0 {lbig}
rfb0 fb0 0 1
efbp0 sp0 vinp fb0 0 0.5
efbn0 sn0 vinn fb0 0 -0.5
efbf fsf 0 outnf outpf 1
lfbf fsf fbf {lbig}
rfbf fbf 0 1
efbpf spf vinp fbf 0 0.5
efbnf snf vinn fbf 0 -0.5

* COMMON-MODE LOOP CUT
* Stage two stays a schematic, so its CMFB loop is cut at the series resistor in front of the CMFB
* gate. A current of v/R across that resistor is the series voltage source v, so the replica gives R
* at the corner.
icmv0 xs0.xota.cms xs0.xota.cmg dc 0 ac 0
icmi0 0 xs0.xota.cms dc 0 ac 0
icmvf xsf.xota.cms xsf.xota.cmg dc 0 ac 0
icmif 0 xsf.xota.cms dc 0 ac 0
xrcmrep rcmt rcmb 0 rppd w=1u l=3.85u
vrcm rcmt 0 0.605
vrcmb rcmb 0 0.595

* KLU, as on the OTA1 loop bench, whose extracted stage ones sparse 1.3 factors slowly; here it
* reads the same figures as sparse 1.3 within 0.001 dB and 0.004 degrees.
.options klu

* SHUNT ON EVERY NODE
* Newton's method, gmin stepping and source stepping all fail to find this operating point from
* zero volts, where the bias strings carry no current and the model's internal nodes float (KLU
* reports their matrix singular), so it was found only by the transient fallback, and at fast
* passives and -40 C not at all. A 1e11 ohm shunt from every node to ground, as on the long
* benches, gives those nodes a path, and the fallback then finds the point at every locked and
* crossed corner. Its 10 pA per volt is far below the bias currents, and at ss_cold and 105 C the
* gain read 72.8526 dB with and without it.
.options rshunt=1e11

.control
op

* OPERATING POINT
let vg_diff_mv_0 = 1000*(v(xs0.sp)-v(xs0.sn))
let out_diff_v_0 = v(outp0)-v(outn0)
let vg_diff_mv_f = 1000*(v(xsf.sp)-v(xsf.sn))
let out_diff_v_f = v(outpf)-v(outnf)
let rcm_inv = -i(vrcm)/0.01
set rcm_inv = $&rcm_inv

* OWN GAIN OF THE OTA
* At 1 Hz the capacitors are open and the DC path is too weak to matter. The pin-to-output gain is
* then A(0) times the divider at the virtual ground: R12 against Rcm = R12 and four Rd2 of 5 R12.
alter @vinp[acmag]=0.5
alter @vinn[acmag]=0.5
alter @vinn[acphase]=180
ac lin 1 1 1
let divider = 1/(1 + 1 + 4/5)
let a0_0 = db((v(outp0)-v(outn0))/(v(pinp0)-v(pinn0))/divider)
let a0_f = db((v(outpf)-v(outnf))/(v(pinpf)-v(pinnf))/divider)
alter @vinp[acmag]=0
alter @vinn[acmag]=0

* VOLTAGE INJECTION
* Each run injects into the differential loop and the common-mode loop together. The operating point
* is symmetric, so neither injection reaches the other loop's quantities, and two runs fewer are
* needed, since each run finds its own operating point again.
alter @vinjp0[acmag]=0.5
alter @vinjn0[acmag]=0.5
alter @vinjn0[acphase]=180
alter @vinjpf[acmag]=0.5
alter @vinjnf[acmag]=0.5
alter @vinjnf[acphase]=180
alter @icmv0[acmag]=$rcm_inv
alter @icmvf[acmag]=$rcm_inv
ac dec 20 1k 2g
let tv0 = -(v(outp0)-v(outn0))/(v(cfp0)-v(cfn0))
let tvf = -(v(outpf)-v(outnf))/(v(cfpf)-v(cfnf))
let tc0 = -v(xs0.xota.cms)/(v(xs0.xota.cms)+1)
let tcf = -v(xsf.xota.cms)/(v(xsf.xota.cms)+1)
alter @vinjp0[acmag]=0
alter @vinjn0[acmag]=0
alter @vinjpf[acmag]=0
alter @vinjnf[acmag]=0
alter @icmv0[acmag]=0
alter @icmvf[acmag]=0

* CURRENT INJECTION
alter @iinjp0[acmag]=0.5
alter @iinjn0[acmag]=0.5
alter @iinjn0[acphase]=180
alter @iinjpf[acmag]=0.5
alter @iinjnf[acmag]=0.5
alter @iinjnf[acphase]=180
alter @icmi0[acmag]=1
alter @icmif[acmag]=1
ac dec 20 1k 2g

* DIFFERENTIAL LOOP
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

* COMMON-MODE LOOP
let ib0 = (v(xs0.xota.cms)-v(xs0.xota.cmg))*op1.rcm_inv
let ti0 = -(ib0-1)/ib0
let tv0 = ac2.tc0
let t0 = (tv0*ti0-1)/(tv0+ti0+2)
let tdb0 = db(t0)
let tph0 = 180/pi*cph(t0)
meas ac ugf_cm0 when tdb0=0 fall=last
meas ac ph_cm0 find tph0 when tdb0=0 fall=last
let pm_cm0 = ph_cm0 - 360*floor(ph_cm0/360) - 180
let ibf = (v(xsf.xota.cms)-v(xsf.xota.cmg))*op1.rcm_inv
let tif = -(ibf-1)/ibf
let tvf = ac2.tcf
let tf = (tvf*tif-1)/(tvf+tif+2)
let tdbf = db(tf)
let tphf = 180/pi*cph(tf)
meas ac ugf_cmf when tdbf=0 fall=last
meas ac ph_cmf find tphf when tdbf=0 fall=last
let pm_cmf = ph_cmf - 360*floor(ph_cmf/360) - 180

* FIGURES
let vg_diff_mv_0 = op1.vg_diff_mv_0
let out_diff_v_0 = op1.out_diff_v_0
let a0_0 = ac1.a0_0
let pm_dm0 = ac3.pm_dm0
let ugf_mhz_0 = ac3.ugf_dm0/1e6
echo "trim code 0"
echo "dc_gain_db = $&a0_0"
echo "pm_deg = $&pm_dm0"
let pm_cm0 = ac3.pm_cm0
echo "cm_pm_deg = $&pm_cm0"
echo "ugf_mhz = $&ugf_mhz_0"
echo "vg_diff_mv = $&vg_diff_mv_0"
echo "out_diff_v = $&out_diff_v_0"
let vg_diff_mv_f = op1.vg_diff_mv_f
let out_diff_v_f = op1.out_diff_v_f
let a0_f = ac1.a0_f
let pm_dmf = ac3.pm_dmf
let ugf_mhz_f = ac3.ugf_dmf/1e6
echo "trim code 15"
echo "dc_gain_db = $&a0_f"
echo "pm_deg = $&pm_dmf"
let pm_cmf = ac3.pm_cmf
echo "cm_pm_deg = $&pm_cmf"
echo "ugf_mhz = $&ugf_mhz_f"
echo "vg_diff_mv = $&vg_diff_mv_f"
echo "out_diff_v = $&out_diff_v_f"
.endc
.end
