* Step pacer for the long benches
* ngspice has no step ceiling that varies in time, so the pacer bounds the step through the
* truncation test instead. Each window drives a quadrature pair of 1 pF capacitors with a sine whose
* amplitude opens only inside the window, and a sine at f holds the step near 0.11/f while it is
* open. A Newton solve across a regenerating latch or the switching retiming cascade with a step of
* 0.1 to 0.8 ns diverged, because PSP103 has no voltage limiting and ngspice then retries from the
* diverged point. Nothing here connects to the device; the gates only read its nodes.
.param fcmp = 10g
.param fedge = 2.4g
.param fapproach = 1.2g
.param framp = 2.4g
.param pace_start = {enable * tclk - 1n}

.func below(x, a, w) {min(1, max(0, (a - x) / w))}
.func above(x, a, w) {min(1, max(0, (x - a) / w))}
.func deciding(a, b) {below(max(a, b), 0.95 * vdd, 0.03 * vdd) * below(abs(a - b), 0.5 * vdd, 0.1 * vdd)}
.func rising_half(s2) {above(s2, 0.5 * vdd, 0.1 * vdd)}

* WINDOW GATES
* Each gate is a current into 1 ohm, so that it adds no branch current to Newton's test.
* Comparators: a latch has left its precharge level and has not split by half the supply.
bgate_cmp 0 gate_cmp i = {u(time - pace_start) * max(max(deciding(v(xdut.xq1.on), v(xdut.xq1.op)),
+ deciding(v(xdut.xq23.on), v(xdut.xq23.op))), max(max(deciding(v(xdut.xq22.on), v(xdut.xq22.op)),
+ deciding(v(xdut.xq21.on), v(xdut.xq21.op))), deciding(v(xdut.xq20.on), v(xdut.xq20.op))))}
rgate_cmp gate_cmp 0 1

* Retiming edge: from the second receiver's output leaving the supply until the latch clock's edge
* has passed through 0.5 ns, on the rising half only, where the latches pass new data to the DACs
bcopy_late copy_late 0 v = {v(xdut.xretime.clk_late)}
rlag_late copy_late lag_late 1k
clag_late lag_late 0 0.5p
bgate_edge 0 gate_edge i = {u(time - pace_start) * rising_half(v(xdut.xretime.s2)) * min(1,
+ below(v(xdut.xretime.s4), 0.9 * vdd, 0.03 * vdd) * above(v(xdut.xretime.s4), 0.03 * vdd, 0.02 * vdd)
+ + 4 * abs(v(copy_late) - v(lag_late)) / vdd)}
rgate_edge gate_edge 0 1

* Approach: the second receiver's input ramp before its trip point, so the step is already short
* when the receiver output leaves the supply
bgate_approach 0 gate_approach i = {u(time - pace_start) * rising_half(v(xdut.xretime.s2))
+ * above(v(xdut.xretime.r2), 0.27 * vdd, 0.03 * vdd) * below(v(xdut.xretime.r2), 0.5 * vdd, 0.03 * vdd)}
rgate_approach gate_approach 0 1

* Supply ramp: the SR latches, the retiming latches and the DACs' NOR pairs each settle into a
* state of their own as the supply rises through their devices' thresholds
bgate_ramp 0 gate_ramp i = {above(v(vdd), 0.3 * vdd, 0.03 * vdd) * below(v(vdd), 0.99 * vdd, 0.005 * vdd)}
rgate_ramp gate_ramp 0 1

* PACING CAPACITORS
bpace_cmp_s 0 pace_cmp_s i = {2 + v(gate_cmp) * sin(2 * pi * fcmp / step_scale * time)}
rpace_cmp_s pace_cmp_s 0 1
cpace_cmp_s pace_cmp_s 0 1p
bpace_cmp_c 0 pace_cmp_c i = {2 + v(gate_cmp) * cos(2 * pi * fcmp / step_scale * time)}
rpace_cmp_c pace_cmp_c 0 1
cpace_cmp_c pace_cmp_c 0 1p
bpace_edge_s 0 pace_edge_s i = {2 + v(gate_edge) * sin(2 * pi * fedge / step_scale * time)}
rpace_edge_s pace_edge_s 0 1
cpace_edge_s pace_edge_s 0 1p
bpace_edge_c 0 pace_edge_c i = {2 + v(gate_edge) * cos(2 * pi * fedge / step_scale * time)}
rpace_edge_c pace_edge_c 0 1
cpace_edge_c pace_edge_c 0 1p
bpace_approach_s 0 pace_approach_s i = {2 + v(gate_approach) * sin(2 * pi * fapproach / step_scale * time)}
rpace_approach_s pace_approach_s 0 1
cpace_approach_s pace_approach_s 0 1p
bpace_approach_c 0 pace_approach_c i = {2 + v(gate_approach) * cos(2 * pi * fapproach / step_scale * time)}
rpace_approach_c pace_approach_c 0 1
cpace_approach_c pace_approach_c 0 1p
bpace_ramp_s 0 pace_ramp_s i = {2 + v(gate_ramp) * sin(2 * pi * framp / step_scale * time)}
rpace_ramp_s pace_ramp_s 0 1
cpace_ramp_s pace_ramp_s 0 1p
bpace_ramp_c 0 pace_ramp_c i = {2 + v(gate_ramp) * cos(2 * pi * framp / step_scale * time)}
rpace_ramp_c pace_ramp_c 0 1
cpace_ramp_c pace_ramp_c 0 1p
