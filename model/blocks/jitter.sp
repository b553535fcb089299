Retimed edge jitter from .noise on the delay line, an estimate

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tclk = 31.25n

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclock clksrc 0 dc {vdd} pulse(0 {vdd} 1n 50p 50p {tclk/2 - 50p} {tclk})
rclock clksrc clk 50

* RETIMER WITH ITS LOADS
* The clock held high for the operating points puts the first section's driver at vss.
xret clk clk_cmp 0 0 0 0 0 0 y1 y1r y1rb y23 y22 y21 y20 vdd 0 retimer
cclk clk_cmp 0 75f   ; five comparators' clock gates and the route
cy1 y1 0 20f         ; the pin and the logic input
cy1r y1r 0 15f       ; DAC1's two rails
cy1rb y1rb 0 15f
cy23 y23 0 20f
cy22 y22 0 20f
cy21 y21 0 20f
cy20 y20 0 20f

* HOLDING CURRENTS
* With the clock held high, these noiseless sources hold each RC node at its receiver's trip point,
* the state that the node passes through on the retiming edge. iset1 pushes r1 up against its
* section's driver at vss, and iset2 pulls r2 down against its driver at vdd.
iset1 0 xret.r1 dc 0 ac 0
iset2 xret.r2 0 dc 0 ac 0

* KLU gives wrong .noise results, so this deck keeps the sparse solver.
.options sparse
.csparam supply = {vdd}

.control
let half = supply/2

* FIRST SECTION AT ITS TRIP POINT
* Figures pass between analyses as shell variables, since every analysis opens a plot of its own.
dc iset1 0 150u 0.25u
meas dc current1 when v(xret.s2)=$&half
meas dc trip1 find v(xret.r1) when v(xret.s2)=$&half
set trip1 = "$&trip1"
alter iset1 dc = $&current1
noise v(xret.s2) iset1 dec 20 100 10g
set output1 = "$&onoise_total"
alter @iset1[acmag] = 1
ac lin 1 1k 1k
let gain = abs(v(xret.s2)/v(xret.r1))
set gain1 = "$&gain"
alter @iset1[acmag] = 0
alter iset1 dc = 0

* SECOND SECTION AT ITS TRIP POINT
dc iset2 0 150u 0.25u
meas dc current2 when v(xret.s4)=$&half
meas dc trip2 find v(xret.r2) when v(xret.s4)=$&half
set trip2 = "$&trip2"
alter iset2 dc = $&current2
noise v(xret.s4) iset2 dec 20 100 10g
set output2 = "$&onoise_total"
alter @iset2[acmag] = 1
ac lin 1 1k 1k
let gain = abs(v(xret.s4)/v(xret.r2))
set gain2 = "$&gain"
alter @iset2[acmag] = 0
alter iset2 dc = 0

* SLEW AT EACH TRIP POINT ON THE RETIMING EDGE
* The first section ramps down and the second up after the rising clock edge.
tran 2p 20n 0 10p
let slope1 = deriv(v(xret.r1))
let slope2 = deriv(v(xret.r2))
meas tran slew1 find slope1 when v(xret.r1)=$trip1 fall=1
meas tran slew2 find slope2 when v(xret.r2)=$trip2 rise=1
meas tran clk_in when v(clk)=$&half rise=1
meas tran clk_late when v(xret.clk_late)=$&half rise=1

* JITTER
* Output noise at each receiver, referred to its input by the receiver's DC gain and divided by the
* input's slew there, is the timing error of that section. The two sections are independent.
let noise1 = $output1/$gain1
let noise2 = $output2/$gain2
let jitter1 = noise1/abs(slew1)
let jitter2 = noise2/abs(slew2)
let jitter = sqrt(jitter1^2 + jitter2^2)
let delay = clk_late - clk_in
echo "section1_noise_v = $&noise1"
echo "section2_noise_v = $&noise2"
echo "section1_jitter_s = $&jitter1"
echo "section2_jitter_s = $&jitter2"
echo "jitter_s_rms = $&jitter"
echo "retime_delay_s = $&delay"
.endc
.end
