Stage-one integrating capacitance per side at the sixteen trim codes

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/loop_values.sp

* SUPPLIES
* The amplifier is left without bias. The held virtual grounds leave it nothing to do, and biased
* it rails, which costs gmin stepping at every code.
vdd vdd 0 {vdd}
vref vref 0 {vref}
ib1 ib1 0 0

* TRIM CODE
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* STAGE ONE WITH ITS CAPACITOR PLATES APART
* Sources hold the virtual grounds at 0.3 V and drive the output plates at the 0.6 V output common
* mode, differentially, so the current into the held virtual grounds is the capacitance as the loop
* sees it, switches and wiring included.
vinp inp 0 0.3
vinn inn 0 0.3
xs1 inp inn vref 0 0 vdd t3 t2 t1 t0 ib1 x1p x1n cfp cfn vdd 0 stage1
vgp xs1.sp 0 0.3
vgn xs1.sn 0 0.3
vcfp cfp 0 dc 0.6 ac 0.5 180
vcfn cfn 0 dc 0.6 ac 0.5

* A 100 GOhm shunt on every node gives the trim units' inner plates a DC path. Without it the
* operating point of the extracted stage one fell back to a transient one and read 1.4 uA wrong.
.options klu rshunt=1e11
.csparam supply = {vdd}
.param frequency = 1e6   ; far below the trim switches' corner near 1 GHz
.csparam frequency = {frequency}

.control
set supply = $&supply
let code = 0
while code lt 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*bit3
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let level3 = bit3*supply
  let level2 = bit2*supply
  let level1 = bit1*supply
  let level0 = bit0*supply
  alter vt3 dc = $&level3
  alter vt2 dc = $&level2
  alter vt1 dc = $&level1
  alter vt0 dc = $&level0
  ac lin 1 $&frequency $&frequency
  let capacitance = abs(imag(i(vgp) - i(vgn)))/(2*pi*frequency)
  echo "c1_code_$&code = $&capacitance"
  destroy
  let code = code + 1
end
.endc
.end
