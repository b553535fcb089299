* Stage two: integrator of x1 through one resistor, with a four-element DAC
.subckt stage2 inp inn vref d2_3 d2_2 d2_1 d2_0 t3 t2 t1 t0 ib outp outn cfp cfn vdd vss
* cfp and cfn are the output plates of the integrating capacitors, tied to outp and outn one level up.

* INTER-STAGE PATH
xr12p inp sp vss rppd w=1u l={r12_l}   ; R12, the only path from stage one
xr12n inn sn vss rppd w=1u l={r12_l}
xrcmp sp vss vss rppd w=1u l={r12_l}   ; Rcm = R12 sinks the 0.6 V common mode of x1, holding sp at 0.3 V
xrcmn sn vss vss rppd w=1u l={r12_l}

* FEEDBACK DAC, FOUR QUARTER-WEIGHT ELEMENTS
* Each element has one Rd2 from vref and one to vss, steered to either side.
xrs3 vref a3 vss rppd w=1u l={rd2_l}   ; Rd2, sets the quarter step against R12
xrk3 b3 vss vss rppd w=1u l={rd2_l}
xdac3 dp3 dn3 a3 b3 sp sn vdd vss dac_switch sw={sw2_dac}
xrs2 vref a2 vss rppd w=1u l={rd2_l}
xrk2 b2 vss vss rppd w=1u l={rd2_l}
xdac2 dp2 dn2 a2 b2 sp sn vdd vss dac_switch sw={sw2_dac}
xrs1 vref a1 vss rppd w=1u l={rd2_l}
xrk1 b1 vss vss rppd w=1u l={rd2_l}
xdac1 dp1 dn1 a1 b1 sp sn vdd vss dac_switch sw={sw2_dac}
xrs0 vref a0 vss rppd w=1u l={rd2_l}
xrk0 b0 vss vss rppd w=1u l={rd2_l}
xdac0 dp0 dn0 a0 b0 sp sn vdd vss dac_switch sw={sw2_dac}

* DAC2 RAILS
* Stage two's bits come single-ended from the retimer, so each element makes its pair here: the
* complement through an inverter and the true rail through an always-on transmission gate of about
* the inverter's delay. What skew is left lengthens DAC2 pulses of one sign, an error that reaches
* the output through stage one's first-order noise transfer in the cancellation.
xrail3 d2_3 dp3 dn3 vdd vss dac2_rails
xrail2 d2_2 dp2 dn2 vdd vss dac2_rails
xrail1 d2_1 dp1 dn1 vdd vss dac2_rails
xrail0 d2_0 dp0 dn0 vdd vss dac2_rails

* INTEGRATING CAPACITORS
xcp cfn sp t3 t2 t1 t0 vdd vss cap_trim cmid={c2_mid}
xcn cfp sn t3 t2 t1 t0 vdd vss cap_trim cmid={c2_mid}

* AMPLIFIER
xota sp sn outp outn vref ib vdd vss ota wi=48u cc=24u   ; smaller pair and Miller cap, C2 is a fifth of C1

* WIRE LOAD ESTIMATES
* About 0.1 fF per um of route, stage two being about half the size of stage one. The shared cells
* carry no estimates of their own since stage one is drawn, so the capacitor plates and the DAC2
* resistor heads get theirs here.
xwsp sp vss cparasitic c=7f
xwsn sn vss cparasitic c=7f
xwop outp vss cparasitic c=20f
xwon outn vss cparasitic c=20f
xwcp cfp vss cparasitic c=4f
xwcn cfn vss cparasitic c=4f
xwa3 a3 vss cparasitic c=2f
xwb3 b3 vss cparasitic c=2f
xwa2 a2 vss cparasitic c=2f
xwb2 b2 vss cparasitic c=2f
xwa1 a1 vss cparasitic c=2f
xwb1 b1 vss cparasitic c=2f
xwa0 a0 vss cparasitic c=2f
xwb0 b0 vss cparasitic c=2f
.ends stage2

* One DAC2 element's rail pair from its single-ended bit
.subckt dac2_rails d dp dn vdd vss
xnn dn d vss vss sg13_lv_nmos w=1u l=0.13u   ; complement, sized as a DAC input inverter
xnp dn d vdd vdd sg13_lv_pmos w=2u l=0.13u
xtn d vdd dp vss sg13_lv_nmos w=1u l=0.13u   ; always on, true rail
xtp d vss dp vdd sg13_lv_pmos w=2u l=0.13u
.ends dac2_rails
