* Stage one: first-order active-RC loop filter with its NRZ DAC, idle offset and test-mode input
.subckt stage1 inp inn vref test d1 d1b t3 t2 t1 t0 ib outp outn cfp cfn vdd vss
* cfp and cfn are the output plates of the integrating capacitors, tied to outp and outn one level
* up, so that a loop bench can open the loop between the amplifier and its capacitors. d1 and d1b
* are the retimed decision and its complement, from two matched latches.

* INPUT RESISTORS AND SERIES NMOS
* R1, Rd1 and the replica pair are strings of one rppd unit, so their ratios are set by counts.
* The series NMOS matches the DAC steering switch in Ron/R, so R1 and Rd1 keep their ratio.
xr1p inp ap vss unit_string20   ; R1, sets the input-to-DAC current ratio
xr1n inn an vss unit_string20
xsp ap run sp vss sg13_lv_nmos w={sw1_in} l=0.13u ng=4   ; Ron/R1 equal to Ron/Rd1 of the DAC switch
xsn an run sn vss sg13_lv_nmos w={sw1_in} l=0.13u ng=4

* TEST MODE
xrrp vcm rp vss unit_string20   ; replica R1 from the vref/2 common mode
xrrn vcm rn vss unit_string20
xtest test vref vcm rp rn sp sn run vdd vss test_switch sw={sw1_in}

* IDLE OFFSET
* Roff from vref into sp and from sn to vss, so no common-mode current flows. It is drawn at R1's
* width, so rppd's width bias cancels in Roff/R1.
xroffp vref sp vss rppd w=1u l={roff_l}   ; 40 R1, 2.5% of full scale moves the idle tones out of band
xroffn sn vss vss rppd w=1u l={roff_l}

* FEEDBACK DAC
xrdsrc vref da vss unit_string19   ; Rd1 = 0.95 R1, sources (vref - 0.3 V)/Rd1
xrdsnk db vss vss unit_string19    ; sinks 0.3 V/Rd1, so the common mode nets to zero
xdac d1 d1b da db sp sn vdd vss dac_switch sw={sw1_dac} wdt=1.15u   ; drawn, dt carries 2.3 fF more wire than db

* INTEGRATING CAPACITORS
xcp cfn sp t3 t2 t1 t0 vdd vss cap_trim cmid={c1_mid}
xcn cfp sn t3 t2 t1 t0 vdd vss cap_trim cmid={c1_mid}

* AMPLIFIER
xota sp sn outp outn vref ib vdd vss ota
.ends stage1

* Unit resistor strings of the matched array
.subckt unit_string19 a b vss
xu1 a n1 vss rppd w=1u l={unit1_l}   ; 1 kOhm, the unit of R1, Rd1 and the replica
xu2 n1 n2 vss rppd w=1u l={unit1_l}
xu3 n2 n3 vss rppd w=1u l={unit1_l}
xu4 n3 n4 vss rppd w=1u l={unit1_l}
xu5 n4 n5 vss rppd w=1u l={unit1_l}
xu6 n5 n6 vss rppd w=1u l={unit1_l}
xu7 n6 n7 vss rppd w=1u l={unit1_l}
xu8 n7 n8 vss rppd w=1u l={unit1_l}
xu9 n8 n9 vss rppd w=1u l={unit1_l}
xu10 n9 n10 vss rppd w=1u l={unit1_l}
xu11 n10 n11 vss rppd w=1u l={unit1_l}
xu12 n11 n12 vss rppd w=1u l={unit1_l}
xu13 n12 n13 vss rppd w=1u l={unit1_l}
xu14 n13 n14 vss rppd w=1u l={unit1_l}
xu15 n14 n15 vss rppd w=1u l={unit1_l}
xu16 n15 n16 vss rppd w=1u l={unit1_l}
xu17 n16 n17 vss rppd w=1u l={unit1_l}
xu18 n17 n18 vss rppd w=1u l={unit1_l}
xu19 n18 b vss rppd w=1u l={unit1_l}
.ends unit_string19

.subckt unit_string20 a b vss
xu20 a n19 vss rppd w=1u l={unit1_l}
xrest n19 b vss unit_string19
.ends unit_string20
