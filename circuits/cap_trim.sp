* Trimmed integrating capacitor, C = cmid*(0.745 + 0.034*code)
.subckt cap_trim top bot t3 t2 t1 t0 vdd vss cmid=4.1p
* Square MIM side for a given capacitance, area 1.5 fF/um2 plus 40 aF/um of perimeter
.param unit_side = {(-0.1067 + sqrt(0.01138 + 4*cmid*0.034/1.5e-15))/2}
.param fixed_side = {(-0.1067 + sqrt(0.01138 + 4*cmid*0.745/1.5e-15))/2}

* FIXED PART
* Top plates face the virtual ground, bottom plates the low-impedance output.
xcfix bot top cap_cmim w={fixed_side*1u} l={fixed_side*1u}   ; 0.745 cmid, the -25.5% end of the range

* SWITCHED UNITS
* Each unit is drawn on its own so that mismatch is drawn per unit.
xc0a n0 top cap_cmim w={unit_side*1u} l={unit_side*1u}   ; 0.034 cmid, one 3.4% step
xc1a n1 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc1b n1 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc2a n2 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc2b n2 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc2c n2 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc2d n2 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc3a n3 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc3b n3 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc3c n3 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc3d n3 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc3e n3 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc3f n3 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc3g n3 top cap_cmim w={unit_side*1u} l={unit_side*1u}
xc3h n3 top cap_cmim w={unit_side*1u} l={unit_side*1u}

* SERIES SWITCHES AT THE VIRTUAL GROUND
* The switches sit at 0.3 V with vdd on the gate, so they conduct at every corner.
* L is 0.15 um rather than minimum to cut off-state leakage into the virtual ground at 105 C.
xs0 n0 t0 bot vss sg13_lv_nmos w=1u l=0.15u        ; 1.6 kOhm at ss cold, 0.22 ns with one unit
xs1 n1 t1 bot vss sg13_lv_nmos w=2u l=0.15u ng=2   ; width follows the unit count
xs2 n2 t2 bot vss sg13_lv_nmos w=4u l=0.15u ng=4
xs3 n3 t3 bot vss sg13_lv_nmos w=8u l=0.15u ng=8   ; 0.2 kOhm, 0.25 ns with eight units

* SHUNT SWITCHES WHEN OFF
xh0 n0 tb0 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; only holds the plate at vss, speed irrelevant
xh1 n1 tb1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xh2 n2 tb2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xh3 n3 tb3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* CODE INVERTERS
xi0n tb0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u   ; static code, minimum size
xi0p tb0 t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1n tb1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi1p tb1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi2n tb2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2p tb2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi3n tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3p tb3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends cap_trim
