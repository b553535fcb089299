OTA2 DC gain and loop crossing inside stage two at trim code 8

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/loop_values.sp
.include $ROOT/circuits/stage2.sp

* The inductors close each DC path at DC only, so the operating point exists while every loop
* is open from a few hertz up.
.param lbig=1e9

* SUPPLIES, REFERENCE AND STAGE-ONE OUTPUT LEVELS
* Two DAC elements high and two low, so x1 sits at 0.6 V on both sides.
vdd vdd 0 {vdd}
vref vref 0 {vref}
vinp vinp 0 0.6
vinn vinn 0 0.6
vinpg vinpg 0 dc 0.6 ac 0.5
vinng vinng 0 dc 0.6 ac 0.5 180

* FLASH REFERENCES
* The ladder taps of the modulator, held stiff. With the clock low they only set the comparators'
* operating point.
eref1 ref1 0 vdd 0 0.4217
eref2 ref2 0 vdd 0 0.4739
eref3 ref3 0 vdd 0 0.5261
eref4 ref4 0 vdd 0 0.5783

* STAGE TWO OPENED AT ITS CAPACITOR PLATES
ib2 ib2 0 10u
rsp sp pinp 50
rsn sn pinn 50
xs2 pinp pinn vref vdd vdd 0 0 vdd 0 0 0 ib2 outp outn cfp cfn vdd 0 stage2
vinjp cfp outp dc 0 ac 0
vinjn cfn outn dc 0 ac 0
iinjp 0 cfp dc 0 ac 0
iinjn 0 cfn dc 0 ac 0
xq23 cfp cfn ref4 ref1 0 q23 qb23 vdd 0 strongarm
xq22 cfp cfn ref3 ref2 0 q22 qb22 vdd 0 strongarm
xq21 cfp cfn ref2 ref3 0 q21 qb21 vdd 0 strongarm
xq20 cfp cfn ref1 ref4 0 q20 qb20 vdd 0 strongarm
efb fs 0 outn outp 1
lfb fs fb {lbig}
rfb fb 0 1
efbp sp vinp fb 0 0.5
efbn sn vinn fb 0 -0.5

* STAGE TWO FOR THE DC GAIN
ib2g ib2g 0 10u
rspg spg pinpg 50
rsng sng pinng 50
xs2g pinpg pinng vref vdd vdd 0 0 vdd 0 0 0 ib2g outpg outng outpg outng vdd 0 stage2
xq23g outpg outng ref4 ref1 0 q23g qb23g vdd 0 strongarm
xq22g outpg outng ref3 ref2 0 q22g qb22g vdd 0 strongarm
xq21g outpg outng ref2 ref3 0 q21g qb21g vdd 0 strongarm
xq20g outpg outng ref1 ref4 0 q20g qb20g vdd 0 strongarm
efbg fsg 0 outng outpg 1
lfbg fsg fbg {lbig}
rfbg fbg 0 1
efbpg spg vinpg fbg 0 0.5
efbng sng vinng fbg 0 -0.5

.options klu
.control

* OWN GAIN, AND LOOP GAIN BY VOLTAGE INJECTION
* At 1 Hz the pin-to-output gain of the second copy is A(0) times the divider at the virtual
* ground, R12 against Rcm = R12 and four Rd2 of 5 R12.
alter @vinjp[acmag]=0.5
alter @vinjn[acmag]=0.5
alter @vinjn[acphase]=180
ac dec 50 1 1g
let divider = 1/(1 + 1 + 4/5)
let gain = (v(outpg)-v(outng))/(v(pinpg)-v(pinng))/divider
let a0 = db(gain[0])
let tv = -(v(outp)-v(outn))/(v(cfp)-v(cfn))
alter @vinjp[acmag]=0
alter @vinjn[acmag]=0

* LOOP GAIN BY CURRENT INJECTION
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
echo "ota2_gain_db = $&a0"
echo "ota2_ugf_hz = $&crossing"
echo "ota2_pm_deg = $&pm"
.endc
.end
