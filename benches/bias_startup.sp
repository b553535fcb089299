bias start-up from supply ramps and a dip

* CONDUCTING REFERENCE
vsr srcr 0 {vdd}
rsr srcr vddr 2
vbr vddr vddbr 0
xr ib1r ib2r vddbr 0 bias
vm1r l1r ib1r 0
xl1r l1r l1r vddr vddr sg13_lv_pmos w=8u l=1u
xg1r vddr l1r vddr vddr sg13_lv_pmos w=140u l=0.5u
vm2r l2r ib2r 0
xl2r l2r l2r vddr vddr sg13_lv_pmos w=8u l=1u
xg2r vddr l2r vddr vddr sg13_lv_pmos w=140u l=0.5u
.nodeset v(xr.nb)=0.4 v(xr.pb)={vdd-0.6} v(xr.kick)=0

* RAMP 10 NS
vsa srca 0 pwl(0 0 10n {vdd})
rsa srca vdda 2
xa ib1a ib2a vdda 0 bias
vm1a l1a ib1a 0
xl1a l1a l1a vdda vdda sg13_lv_pmos w=8u l=1u
xg1a vdda l1a vdda vdda sg13_lv_pmos w=140u l=0.5u
vm2a l2a ib2a 0
xl2a l2a l2a vdda vdda sg13_lv_pmos w=8u l=1u
xg2a vdda l2a vdda vdda sg13_lv_pmos w=140u l=0.5u

* RAMP 1 US
vsb srcb 0 pwl(0 0 1u {vdd})
rsb srcb vddb 2
xb ib1b ib2b vddb 0 bias
vm1b l1b ib1b 0
xl1b l1b l1b vddb vddb sg13_lv_pmos w=8u l=1u
xg1b vddb l1b vddb vddb sg13_lv_pmos w=140u l=0.5u
vm2b l2b ib2b 0
xl2b l2b l2b vddb vddb sg13_lv_pmos w=8u l=1u
xg2b vddb l2b vddb vddb sg13_lv_pmos w=140u l=0.5u

* RAMP 1 MS
vsc srcc 0 pwl(0 0 1m {vdd})
rsc srcc vddc 2
xc ib1c ib2c vddc 0 bias
vm1c l1c ib1c 0
xl1c l1c l1c vddc vddc sg13_lv_pmos w=8u l=1u
xg1c vddc l1c vddc vddc sg13_lv_pmos w=140u l=0.5u
vm2c l2c ib2c 0
xl2c l2c l2c vddc vddc sg13_lv_pmos w=8u l=1u
xg2c vddc l2c vddc vddc sg13_lv_pmos w=140u l=0.5u

* DIP TO 0.6 V
vsd srcd 0 pwl(0 0 1u {vdd} 10u {vdd} 11u 0.6 20u 0.6 21u {vdd})
rsd srcd vddd 2
xd ib1d ib2d vddd 0 bias
vm1d l1d ib1d 0
xl1d l1d l1d vddd vddd sg13_lv_pmos w=8u l=1u
xg1d vddd l1d vddd vddd sg13_lv_pmos w=140u l=0.5u
vm2d l2d ib2d 0
xl2d l2d l2d vddd vddd sg13_lv_pmos w=8u l=1u
xg2d vddd l2d vddd vddd sg13_lv_pmos w=140u l=0.5u

.csparam vfinal={vdd}
.options method=gear

.control
save vddr i(vbr) i(vm1r) i(vm2r) @n.xr.xmsp.nsg13_lv_pmos[ids] @n.xr.xmsi.nsg13_lv_nmos[ids] @n.xr.xmn1b.nsg13_lv_nmos[gm]
op
let ib1_ua = i(vm1r)*1e6
let ib2_ua = i(vm2r)*1e6
let startup_off_ua = (abs(@n.xr.xmsp.nsg13_lv_pmos[ids]) + abs(@n.xr.xmsi.nsg13_lv_nmos[ids]))*1e6
let power_uw = i(vbr)*v(vddr)*1e6
let gm_us = @n.xr.xmn1b.nsg13_lv_nmos[gm]*1e6
set ib1ref = $&ib1_ua
set ib2ref = $&ib2_ua
* A reference outside 0.3 to 3 times nominal is not the intended solution, and every case fails.
let conducting = (ib1_ua gt 3) * (ib1_ua lt 30) * (ib2_ua gt 3) * (ib2_ua lt 30)
set conducting = $&conducting

save vdda vddb vddd i(vm1a) i(vm2a) i(vm1b) i(vm2b) i(vm1d) i(vm2d)
tran 2n 30u 0 20n
foreach case a b d
  let low = v(vdd{$case}) lt 0.9*vfinal
  let t90 = vecmax(low*time)
  let bad = ((abs(i(vm1{$case})*1e6/$ib1ref - 1) gt 0.05) + (abs(i(vm2{$case})*1e6/$ib2ref - 1) gt 0.05)) gt 0
  let tbad = vecmax(bad*time)
  let last = length(time) - 1
  let settle_{$case} = ((tbad - t90) + abs(tbad - t90))*0.5e6
  if bad[last] > 0
    let settle_{$case} = 1000
  end
  if $conducting = 0
    let settle_{$case} = 1000
  end
end
set settle_a = $&settle_a
set settle_b = $&settle_b
set settle_d = $&settle_d

* The other ramps are held at zero through the 1 ms run, because a start-up inside one of its
* 0.5 us steps stopped ngspice at fast passives and -40 C.
alter @vsa[pwl] = [ 0 0 1 0 ]
alter @vsb[pwl] = [ 0 0 1 0 ]
alter @vsd[pwl] = [ 0 0 1 0 ]
save vddc i(vm1c) i(vm2c)
tran 0.1u 1.1m 0 0.5u
let low = v(vddc) lt 0.9*vfinal
let t90 = vecmax(low*time)
let bad = ((abs(i(vm1c)*1e6/$ib1ref - 1) gt 0.05) + (abs(i(vm2c)*1e6/$ib2ref - 1) gt 0.05)) gt 0
let tbad = vecmax(bad*time)
let last = length(time) - 1
let settle_c = ((tbad - t90) + abs(tbad - t90))*0.5e6
if bad[last] > 0
  let settle_c = 1000
end
if $conducting = 0
  let settle_c = 1000
end

* FIGURES
let cases = vector(4)
let cases[0] = $settle_a
let cases[1] = $settle_b
let cases[2] = settle_c
let cases[3] = $settle_d
let startup_us = vecmax(cases)
echo "ib1_ua = $ib1ref"
echo "ib2_ua = $ib2ref"
echo "startup_off_ua = $&op1.startup_off_ua"
echo "power_uw = $&op1.power_uw"
echo "gm_us = $&op1.gm_us"
echo "startup_10ns_us = $settle_a"
echo "startup_1us_us = $settle_b"
echo "startup_1ms_us = $&settle_c"
echo "startup_dip_us = $settle_d"
echo "startup_us = $&startup_us"
.endc
.end
