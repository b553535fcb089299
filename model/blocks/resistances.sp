Loop resistances of both stages as their virtual grounds see them, operating point

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/loop_values.sp
.include $ROOT/circuits/stage2.sp

* SUPPLIES
* The amplifiers are left without bias. The held virtual grounds leave them nothing to do, and
* biased they rail, which costs gmin stepping at every operating point.
vdd vdd 0 {vdd}
vref vref 0 {vref}
ib1 ib1 0 0
ib2 ib2 0 0

* STAGE ONE, NORMAL MODE, CODE 8
* Sources hold both virtual grounds at 0.3 V and read the currents that the amplifier would sink.
vin1p in1p 0 0.3
vin1n in1n 0 0.3
vd1 d1 0 0
ed1b d1b 0 vdd d1 1   ; the complement rail
xs1 in1p in1n vref 0 d1 d1b vdd 0 0 0 ib1 x1p x1n x1p x1n vdd 0 stage1
vg1p xs1.sp 0 0.3
vg1n xs1.sn 0 0.3

* STAGE TWO, CODE 8
vin2p in2p 0 0.3
vin2n in2n 0 0.3
vd23 d23 0 0
vd22 d22 0 0
vd21 d21 0 0
vd20 d20 0 0
xs2 in2p in2n vref d23 d22 d21 d20 vdd 0 0 0 ib2 x2p x2n x2p x2n vdd 0 stage2
vg2p xs2.sp 0 0.3
vg2n xs2.sn 0 0.3

* A 100 GOhm shunt on every node gives the trim units' inner plates a DC path. Without it the
* operating point of the extracted stage one fell back to a transient one and read 1.4 uA wrong.
.options klu rshunt=1e11
.csparam supply = {vdd}
.csparam reference = {vref}

.control
set supply = $&supply

* DAC1 LOW, DAC2 HALF, INPUTS AT THE VIRTUAL-GROUND LEVEL
alter vd23 dc = $supply
alter vd22 dc = $supply
op

* DAC1 HIGH, DAC2 ALL HIGH
alter vd1 dc = $supply
alter vd21 dc = $supply
alter vd20 dc = $supply
op

* DAC2 ALL LOW
alter vd23 dc = 0
alter vd22 dc = 0
alter vd21 dc = 0
alter vd20 dc = 0
op

* FULL-SCALE INPUT, STAGE TWO AT THE X1 COMMON MODE
* DAC1 stays high and DAC2 at half, so only the input paths move.
alter vin1p dc = 0.6
alter vin1n dc = 0
alter vd23 dc = $supply
alter vd22 dc = $supply
alter vin2p dc = 0.6
alter vin2n dc = 0.6
op

* X1 STEP INTO STAGE TWO
alter vin2p dc = 0.75
alter vin2n dc = 0.45
op

* RESISTANCES PER SIDE
* Each DAC element swings one resistor current from one side to the other, so a change of level
* moves the difference of the two sides by twice vref over the element resistance. The Roff pair
* adds vref/Roff to the difference whatever DAC1 holds, and Rcm carries the stage-two common mode
* while R12 idles with its input at 0.3 V.
let low1 = op1.i(vg1p) - op1.i(vg1n)
let high1 = op2.i(vg1p) - op2.i(vg1n)
let input1 = op4.i(vg1p) - op4.i(vg1n) - high1
let high2 = op2.i(vg2p) - op2.i(vg2n)
let low2 = op3.i(vg2p) - op3.i(vg2n)
let inter2 = op5.i(vg2p) - op5.i(vg2n) - op4.i(vg2p) + op4.i(vg2n)
let common2 = op1.i(vg2p) + op1.i(vg2n)
let r1 = 2*0.3/abs(input1)
let rd1 = 2*reference/abs(high1 - low1)
let roff = reference/abs((high1 + low1)/2)
let r12 = 0.3/abs(inter2)
let rcm = 2*0.3/abs(common2)
let rd2 = 8*reference/abs(high2 - low2)
echo "r1_ohm = $&r1"
echo "rd1_ohm = $&rd1"
echo "roff_ohm = $&roff"
echo "r12_ohm = $&r12"
echo "rcm_ohm = $&rcm"
echo "rd2_ohm = $&rd2"
.endc
.end
