Q1 threshold by bisection on the differential x1

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param tclk = 31.25n

* SUPPLY, REFERENCE AND CLOCK
* The comparator clock goes through the retimer's own clock buffer, the same two kit inverters.
vdd vdd 0 {vdd}
vref vref 0 {vref}
vclock clksrc 0 pulse(0 {vdd} 2n 50p 50p {tclk/2 - 50p} {tclk})
rclock clksrc clk 50
xcin clk_b clk vdd 0 sg13g2_inv_1
xccmp clk_cmp clk_b vdd 0 sg13g2_inv_4
ccmp clk_cmp 0 60f   ; the other four comparators' clock gates and the route

* INPUT ABOUT THE 0.6 V OUTPUT COMMON MODE
* Through 500 ohm, about 1/gm of the amplifier's output stage. Both pairs of Q1 sit at vref, so
* common-mode kickback leaves the threshold alone and the source impedance matters little here.
vdifference difference 0 0
ep ps vref difference 0 0.5
en ns vref difference 0 -0.5
rp ps x1p 500
rn ns x1n 500
xq1 x1p x1n vref vref clk_cmp q1 q1b vdd 0 strongarm
cq1 q1 0 5f   ; retiming latch input

.options klu
.csparam supply = {vdd}
.csparam tread = {2n + tclk/2 - 1n}
.csparam tstop = {2n + tclk/2 - 0.5n}

.control

* SEARCH STATE
* Vectors made before the first analysis sit in the constant plot, which every later plot sees.
let low = -0.04
let high = 0.04
let try = 0
let misses = 0

* SEARCH
* The first two decisions check the bracket, which must decide low and high. Every decision starts
* from a fresh operating point, so no decision leaves memory for the next. Steps of 50 ps or less
* keep the regeneration from biasing the threshold, by 2 mV at 0.5 ns.
let round = 0
while round lt 14
  if round eq 0
    let try = low
  else
    if round eq 1
      let try = high
    else
      let try = (low + high)/2
    end
  end
  alter vdifference dc = $&try
  tran 0.05n $&tstop
  meas tran level find v(q1) at=$&tread
  let decided_high = level gt supply/2
  set decided = "$&decided_high"
  setplot const
  destroy all
  if round eq 0
    let misses = misses + $decided
  else
    if round eq 1
      let misses = misses + 1 - $decided
    else
      if $decided
        let high = try
      else
        let low = try
      end
    end
  end
  let round = round + 1
end

* FIGURES
let threshold = (low + high)/2
echo "q1_bracket_misses = $&misses"
echo "q1_offset_v = $&threshold"
.endc
.end
