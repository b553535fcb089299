quantizer decision time, retiming and recovery after a small decision, five comparators

.param tclk=31.25n
.param tfirst=2n
.param overdrive=1m
.param rsource=5k
.param k3=0.125
.param k2=0.041667
.param k1=-0.041667
.param k0=-0.125

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vrefsrc vrefsrc 0 {vref}
rref vrefsrc vref 50
vclock clksrc 0 pulse(0 {vdd} {tfirst} 50p 50p {tclk/2-50p} {tclk})
rclock clksrc clk 50

* INPUT PATTERN
* The overdrive changes at the falling clock edges. The first three decisions are -1 mV, +1 mV and
* -1 mV, so each decision after the first is a real transition of the SR latch. Then comes a small
* decision followed by a large one of the other sign, in both senses: +0.5 mV, -150 mV, +150 mV,
* -0.5 mV, +150 mV. A slow decision that leaves memory on the latch nodes, or a race in the SR
* latch, shows up as a wrong retimed bit on the large decision after it.
.param small=0.5m
.param large=150m
.param tchange={tfirst + tclk/2}
vpattern drive 0 pwl(0 {-overdrive}
+ {tchange} {-overdrive} {tchange + 20p} {overdrive}
+ {tchange + tclk} {overdrive} {tchange + tclk + 20p} {-overdrive}
+ {tchange + 2*tclk} {-overdrive} {tchange + 2*tclk + 20p} {small}
+ {tchange + 3*tclk} {small} {tchange + 3*tclk + 20p} {-large}
+ {tchange + 4*tclk} {-large} {tchange + 4*tclk + 20p} {large}
+ {tchange + 5*tclk} {large} {tchange + 5*tclk + 20p} {-small}
+ {tchange + 6*tclk} {-small} {tchange + 6*tclk + 20p} {large})

* STAGE-ONE COMPARATOR
* Reference pair tied to vref, as in the modulator.
bq1p q1ps 0 v={vref + v(drive)/2}
bq1n q1ns 0 v={vref - v(drive)/2}
rq1p q1ps q1p {rsource}
rq1n q1ns q1n {rsource}
xq1 q1p q1n vref vref clk_cmp d1 d1b vdd 0 strongarm

* STAGE-TWO FLASH
* Thresholds follow vdd and sit on the 0.6 V common mode of the OTA outputs. The references see
* the same source impedance as the inputs, because the two pairs convert common-mode kickback
* into an offset that grows with the threshold.
.subckt flashbit clk q qb drive vdd vref k=0 rsource=5k
brps rps 0 v={v(vref) + k*v(vdd)/2}
brns rns 0 v={v(vref) - k*v(vdd)/2}
rrp rps refp {rsource}
rrn rns refn {rsource}
bips ips 0 v={v(vref) + (k*v(vdd) + v(drive))/2}
bins ins 0 v={v(vref) - (k*v(vdd) + v(drive))/2}
rip ips inp {rsource}
rin ins inn {rsource}
xcmp inp inn refp refn clk q qb vdd 0 strongarm
.ends

xb3 clk_cmp d2_3 d2_3b drive vdd vref flashbit k={k3} rsource={rsource}
xb2 clk_cmp d2_2 d2_2b drive vdd vref flashbit k={k2} rsource={rsource}
xb1 clk_cmp d2_1 d2_1b drive vdd vref flashbit k={k1} rsource={rsource}
xb0 clk_cmp d2_0 d2_0b drive vdd vref flashbit k={k0} rsource={rsource}

* RETIMER
xret clk clk_cmp d1 d1b d2_3 d2_2 d2_1 d2_0 y1 y1r y1rb y2_3 y2_2 y2_1 y2_0 vdd 0 retimer

* DAC LOADS
* One DAC element input and its pin on each retimed output; DAC1's two rails and the y1 pin's
* route and logic input.
cy1 y1 0 20f
cy1r y1r 0 15f
cy1rb y1rb 0 15f
cy23 y2_3 0 20f
cy22 y2_2 0 20f
cy21 y2_1 0 20f
cy20 y2_0 0 20f

.csparam vdd={vdd}
.csparam tclk={tclk}
.csparam tfirst={tfirst}

.tran 50p 258n
.save v(clk) v(clk_cmp) v(xret.clk_late) v(d1) v(d2_3) v(d2_2) v(d2_1) v(d2_0)
+ v(y1) v(y2_3) v(y2_2) v(y2_1) v(y2_0) i(vsupply)

.control
run
let half = vdd/2
let rise1 = tfirst + tclk
let rise2 = tfirst + 2*tclk

* DECISION TIME
* Cycle one resolves +1 mV after a -1 mV decision, cycle two the reverse.
let worst = 0
foreach out d1 d2_3 d2_2 d2_1 d2_0
  let tup = 999n
  let tdown = 999n
  meas tran tup when v($out)=$&half rise=1 from=$&rise1 to=$&rise2
  meas tran tdown when v($out)=$&half fall=1 from=$&rise2
  meas tran tclkup when v(clk_cmp)=$&half rise=1 from=$&rise1
  meas tran tclkdown when v(clk_cmp)=$&half rise=1 from=$&rise2
  let up = (tup - tclkup)*1e9
  let down = (tdown - tclkdown)*1e9
  echo "$out rising"
  let resolve_ns = up
  print resolve_ns
  echo "$out falling"
  let resolve_ns = down
  print resolve_ns
end

* RETIMING
meas tran tclkin when v(clk)=$&half rise=1 from=$&rise1
meas tran tlate when v(xret.clk_late)=$&half rise=1 from=$&rise1
let retime_delay_ns = (tlate - tclkin)*1e9
print retime_delay_ns
meas tran ty1 when v(y1)=$&half rise=1 from=$&rise1
let retime_out_ns = (ty1 - tclkin)*1e9
print retime_out_ns

* RETIMED DECISIONS
* Each output must read high through cycle one and low through cycle two.
let errors = 0
let check1 = rise2 - 2n
let check2 = rise2 + 15n
foreach out y1 y2_3 y2_2 y2_1 y2_0
  meas tran yhigh find v($out) at=$&check1
  meas tran ylow find v($out) at=$&check2
  if yhigh < half
    let errors = errors + 1
  end
  if ylow > half
    let errors = errors + 1
  end
end
let retime_errors = errors
print retime_errors

* RECOVERY AFTER A SMALL DECISION
* A retimed bit must hold its input's sign from 12 ns after its clock edge, past the retiming
* edge at every corner, until 4 ns after the next edge, before the retiming edge moves it again.
* Clocks 4 and 8 decide positive, clocks 5 and 7 negative.
let wrong = 0
foreach out y1 y2_3 y2_2 y2_1 y2_0
  foreach k 4 8
    let wstart = tfirst + ($k - 1)*tclk + 12n
    let wstop = tfirst + $k*tclk + 4n
    meas tran ylowest min v($out) from=$&wstart to=$&wstop
    if ylowest < half
      let wrong = wrong + 1
      echo "$out wrong at clock $k"
    end
  end
  foreach k 5 7
    let wstart = tfirst + ($k - 1)*tclk + 12n
    let wstop = tfirst + $k*tclk + 4n
    meas tran yhighest max v($out) from=$&wstart to=$&wstop
    if yhighest > half
      let wrong = wrong + 1
      echo "$out wrong at clock $k"
    end
  end
end
let wrong_after_small = wrong
print wrong_after_small

* SUPPLY POWER
meas tran iavg avg i(vsupply) from=$&rise1 to=$&rise2
let power_uw = -iavg*vdd*1e6
print power_uw
.endc
.end
