Flash thresholds on a slow x2 ramp from stage two, four comparators on one ladder

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/loop_values.sp
.include $ROOT/circuits/stage2.sp
.include $FLASH_LADDER
.param tclk = 31.25n
.param clocks = 80
.param x2_start = -0.42
.param pin_step = $FLASH_PIN_STEP

* SUPPLY, REFERENCE AND CLOCK
* The comparator clock goes through the retimer's own clock buffer, the same two kit inverters.
vdd vdd 0 {vdd}
vref vref 0 {vref}
vclock clksrc 0 pulse(0 {vdd} {tclk} 50p 50p {tclk/2 - 50p} {tclk})
rclock clksrc clk 50
xcin clk_b clk vdd 0 sg13g2_inv_1
xccmp clk_cmp clk_b vdd 0 sg13g2_inv_4
xwclk clk_cmp 0 cparasitic c=15f   ; the top level's route estimate
cq1clk clk_cmp 0 12f   ; Q1's clock gates

* STAGE TWO, CODE 8, TWO DAC ELEMENTS HIGH
* The x1 inputs step apart by pin_step per side after the operating point, so x2 ramps from
* x2_start through every threshold while the amplifier and its capacitors hold x2 as in the
* modulator, against the kickback of all four comparators. The driver sets pin_step from this
* corner's R12 and C2 for a ramp of 0.95 V over the run, about 0.83 V once OTA2's bandwidth takes
* its share. The outer thresholds reach 0.31 V at ff_hot, where the ladder's common mode of vdd/2
* sits 60 mV above x2's.
ib2 ib2 0 10u
vinp vinp 0 pwl(0 0.6 1n 0.6 2n {0.6 + pin_step})
vinn vinn 0 pwl(0 0.6 1n 0.6 2n {0.6 - pin_step})
rsp sp pinp 50
rsn sn pinn 50
xs2 pinp pinn vref vdd vdd 0 0 vdd 0 0 0 ib2 x2p x2n x2p x2n vdd 0 stage2

* DC PATH THROUGH R12
* It sets x2 to x2_start at the operating point and then holds its correction, because the
* inductor keeps its current over the run.
vstart start 0 {x2_start}
efb fs start x2n x2p 1
lfb fs fb 1e9
rfb fb 0 1
efbp sp vinp fb 0 0.5
efbn sn vinn fb 0 -0.5

* FLASH AS IN THE MODULATOR
xladder ref1 ref2 ref3 ref4 vref vdd 0 flash_ladder
xq23 x2p x2n ref4 ref1 clk_cmp q23 q23b vdd 0 strongarm
xq22 x2p x2n ref3 ref2 clk_cmp q22 q22b vdd 0 strongarm
xq21 x2p x2n ref2 ref3 clk_cmp q21 q21b vdd 0 strongarm
xq20 x2p x2n ref1 ref4 clk_cmp q20 q20b vdd 0 strongarm
cq23 q23 0 5f   ; retiming latch inputs
cq22 q22 0 5f
cq21 q21 0 5f
cq20 q20 0 5f

* STEP CONTROL
* Gear integration against ringing on the latch nodes, with the modulator bench's 0.25 ns ceiling.
.options klu method=gear
.tran 0.25n {(clocks + 1.5)*tclk} 0 0.25n
.save v(x2p) v(x2n) v(clk_cmp) v(q23) v(q22) v(q21) v(q20)

.control
run
let x2 = v(x2p) - v(x2n)
set wr_singlescale
set wr_vecnames
wrdata flash.dat x2 v(clk_cmp) v(q23) v(q22) v(q21) v(q20)
let first = x2[0]
echo "flash_x2_start_v = $&first"
.endc
.end
