Stage-one integrator gain against x1, from ramps at the modulator's own slope

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/loop_values.sp
.param op_level = $OP_LEVEL
.param first_ramp = $FIRST_RAMP
.param full_ramp = $FULL_RAMP
.param t1 = {2n + first_ramp}
.param t2 = {t1 + full_ramp}

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vref vref 0 {vref}
vg0 vg0 0 0.3

* INPUT AT ZERO AFTER THE OPERATING POINT
* The operating point is taken at the input that balances d1 high, which the driver works out from
* this corner's R1, Rd1 and Roff, so the DC path holds next to no correction through the run. Then
* both pins move to 0.3 V, so only DAC1 and the idle offset drive the integrator, as at zero input
* in the modulator.
vinp vinp 0 pwl(0 {0.3 + 0.3*op_level} 1n {0.3 + 0.3*op_level} 2n 0.3)
vinn vinn 0 pwl(0 {0.3 - 0.3*op_level} 1n {0.3 - 0.3*op_level} 2n 0.3)
rsp sp pinp 50
rsn sn pinn 50

* DAC1 DATA
* d1 high ramps x1 down to about -0.65 V, low ramps it up through the whole range, high again down
* through it. The driver sets each ramp's length from this corner's Rd1 and C1.
vdata dsrc 0 pwl(0 {vdd} {t1} {vdd} {t1 + 0.1n} 0 {t2} 0 {t2 + 0.1n} {vdd})
xdrv d1 dsrc vdd 0 sg13g2_buf_4
vdatab dsrcb 0 pwl(0 0 {t1} 0 {t1 + 0.1n} {vdd} {t2} {vdd} {t2 + 0.1n} 0)
xdrvb d1b dsrcb vdd 0 sg13g2_buf_4   ; the complement rail, driven alike

* STAGE ONE, CODE 8, AND ITS LOADS
* The quantizer's clock is held low, so it only loads x1.
ib1 ib1 0 10u
xs1 pinp pinn vref 0 d1 d1b vdd 0 0 0 ib1 x1p x1n x1p x1n vdd 0 stage1
xq1 x1p x1n vref vref 0 q1 q1b vdd 0 strongarm
xr12p x1p vg0 0 rppd w=1u l={r12_l}
xr12n x1n vg0 0 rppd w=1u l={r12_l}

* DC PATH THROUGH R1
* It sets x1 near zero at the operating point and then holds its correction, because the inductor
* keeps its current over the run.
efb fs 0 x1n x1p 1
lfb fs fb 1e9
rfb fb 0 1
efbp sp vinp fb 0 0.5
efbn sn vinn fb 0 -0.5

.options klu method=gear
.tran 0.1n {t2 + full_ramp} 0 0.5n
.save v(x1p) v(x1n) v(d1)

.control
run
let x1 = v(x1p) - v(x1n)
set wr_singlescale
set wr_vecnames
wrdata integrator.dat x1 v(d1)
.endc
.end
