OTA1 DC gain and loop crossing inside stage one at trim code 8

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/loop_values.sp
.include $ROOT/circuits/stage2.sp

* The inductors close each DC path at DC only, so the operating point exists while every loop
* is open from a few hertz up.
.param lbig=1e9

* SUPPLIES, REFERENCE AND STATIC DAC LEVELS
vdd vdd 0 {vdd}
vref vref 0 {vref}
vinp vinp 0 0.6
vinn vinn 0 0
vinpg vinpg 0 dc 0.6 ac 0.5
vinng vinng 0 dc 0 ac 0.5 180
vg0 vg0 0 0.3

* STAGE ONE OPENED AT ITS CAPACITOR PLATES
* The loop is opened between the amplifier outputs and the capacitor plates, which carry the
* next stage and the quantizer.
ib1 ib1 0 10u
rsp sp pinp 50
rsn sn pinn 50
xs1 pinp pinn vref 0 vdd 0 vdd 0 0 0 ib1 outp outn cfp cfn vdd 0 stage1
vinjp cfp outp dc 0 ac 0
vinjn cfn outn dc 0 ac 0
iinjp 0 cfp dc 0 ac 0
iinjn 0 cfn dc 0 ac 0
xq1 cfp cfn vref vref 0 q1 qb1 vdd 0 strongarm
ib2 ib2 0 10u
xs2 cfp cfn vref vdd vdd 0 0 vdd 0 0 0 ib2 x2p x2n x2p x2n vdd 0 stage2

* DC PATH THROUGH R1
* Stage two's output difference, low-passed far below the band, moves stage one's input pins
* against it, so both integrators have a DC operating point and the loop is open in band.
efb fs 0 x2n x2p 1
lfb fs fb {lbig}
rfb fb 0 1
efbp sp vinp fb 0 0.5
efbn sn vinn fb 0 -0.5

* STAGE ONE FOR THE DC GAIN
* Stage two's loop holds its virtual grounds in the modulator, so at DC x1 sees R12 into 0.3 V.
ib1g ib1g 0 10u
rspg spg pinpg 50
rsng sng pinng 50
xs1g pinpg pinng vref 0 vdd 0 vdd 0 0 0 ib1g outpg outng outpg outng vdd 0 stage1
xq1g outpg outng vref vref 0 q1g qb1g vdd 0 strongarm
xr12pg outpg vg0 0 rppd w=1u l={r12_l}
xr12ng outng vg0 0 rppd w=1u l={r12_l}
efbg fsg 0 outng outpg 1
lfbg fsg fbg {lbig}
rfbg fbg 0 1
efbpg spg vinpg fbg 0 0.5
efbng sng vinng fbg 0 -0.5

.options klu
.control

* OWN GAIN, AND LOOP GAIN BY VOLTAGE INJECTION
* At 1 Hz the capacitors are open and the DC path too weak to matter, so the pin-to-output gain of
* the second copy is A(0) times the divider of R1, Rd1 and Roff at the virtual ground, 20:19:800
* by unit count. Its pins have sources of their own, which leave the loop copy undisturbed.
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=0.5
alter @vinjn[acphase]=180
ac dec 50 1 1g
let divider = (1/20)/(1/20 + 1/19 + 1/800)
let gain = (v(outpg)-v(outng))/(v(pinpg)-v(pinng))/divider
let a0 = db(gain[0])
let tv = -(v(outp)-v(outn))/(v(cfp)-v(cfn))
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0

* LOOP GAIN BY CURRENT INJECTION
* The two injections combine into the loop gain with either direction's loading.
alter @iinjp[acmag]=0.5
alter @iinjn[acmag]=0.5
alter @iinjn[acphase]=180
ac dec 50 1 1g
let ia = -(i(vinjp)-i(vinjn))
let ti = -ia/(ia+1)
let tv = ac1.tv
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac crossing when tdb=0 fall=last
meas ac phase find tph when tdb=0 fall=last
let pm = phase - 360*floor(phase/360) - 180

* FIGURES
let a0 = ac1.a0
echo "ota1_gain_db = $&a0"
echo "ota1_ugf_hz = $&crossing"
echo "ota1_pm_deg = $&pm"
.endc
.end
