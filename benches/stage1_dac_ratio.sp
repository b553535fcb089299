Stage one DC ratio of the DAC1 step to the full-scale input step at the virtual grounds
.include $ROOT/circuits/loop_values.sp
.include $ROOT/circuits/stage1.sp

* SUPPLIES AND STATIC INPUTS
* Normal mode, trim code 8. The virtual grounds are held at 0.3 V by sources, which read the
* currents that the amplifier would otherwise sink, so the figure is the resistor and switch ratio
* alone.
vdd vdd 0 {vdd}
vref vref 0 {vref}
vinp inp 0 0.3
vinn inn 0 0.3
vd1 d1 0 0
ed1b d1b 0 vdd d1 1   ; the complement rail
ib ib 0 10u
xs1 inp inn vref 0 d1 d1b vdd 0 0 0 ib outp outn outp outn vdd 0 stage1
vgp xs1.sp 0 0.3
vgn xs1.sn 0 0.3

.csparam supply = {vdd}

.control
op
let rest = i(vgp) - i(vgn)
set rest = $&rest
alter vd1 dc = $&supply
op
let dac_step = i(vgp) - i(vgn) - $rest
set dac_step = $&dac_step
alter vd1 dc = 0
alter vinp dc = 0.6
alter vinn dc = 0
op
let input_step = i(vgp) - i(vgn) - $rest
let dac_step = $dac_step

* A full-scale input moves each side by 0.3 V across R1, while the DAC swings both of its
* resistors, so the DAC step is twice the input step when R1 / Rd1 is one.
let dac_ratio = abs(dac_step) / abs(2 * input_step)
echo "dac_ratio = $&dac_ratio"
.endc
.end
