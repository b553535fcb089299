# Design notes

Each design failure met while building Hebquill, with its cause and the fix. Figures name the run that
showed them.

## Bias

- **Currents drifted through the last 10% of the supply ramp.** In the 1 ms ramp of bias_startup the
  currents still moved about 6% between 90% and 100% of vdd, so they were not within 5% at the 90%
  point. The halo-implanted long NMOS lose about 2.5% of current per 0.1 V of drain voltage even at
  L = 4 to 8 um. Every NMOS unit became a self-cascode pair (4u/4u under 16u/1u), which brings the
  drift to about 0.8% in the core and 1.4% at the outputs per 10% of vdd at tt.
- **Start-up overshoot slowed the 10 ns ramp.** The injector drives the currents to about four times
  nominal, and with several pF of gate on the NMOS bias node the core then takes about 0.6 us to settle
  within 5%. This is inside the 1 us target, and a weaker injector only traded tt against ff_hot, so it
  stays for now. A smaller gate area on that node is the next step.
- **A forced operating point can land in a wrong state.** With the planted start-up fault at tt, -40 C,
  the .nodeset operating point found a high-current state (ib1 101 uA). The reference check in
  bias_startup therefore bounds the conducting solution from 0.3 to 3 times nominal.
- **Constant gm is not held to +-10%.** The core NMOS gm runs from 40.3 to 55.2 uS against 47.3 uS at tt
  (-15% / +17%, bias_startup at all nine corner and temperature points, schematic). The rppd corners
  alone move gm by about -10.4% and +12.5%, so the +-10% goal can't be reached with an rppd resistor.
  The OTAs are sized for the resulting x0.64 to x1.64 currents.

## OTA

- **The gain read during voltage injection was wrong.** The output pins gave 67 dB where the true gain
  was 51 dB, because the injection source drives the load current itself. The loop benches now take
  A(0) from a separate AC run driven from the input source, with no injection.
- **The first operating point sat at the rails.** The virtual grounds settled at 0.84 V and the outputs
  at 1.14 V, because a 0.3 V level shift in series with the bench's DC inductor closed a positive
  common-mode loop. The inductor is now driven by a source that senses only the output difference,
  which holds the virtual-ground common mode at 0.3 V.
- **A cut at the outputs does not cut the CMFB loop.** The sense resistors are inside the cell, so the
  common-mode loop gain read about -100 dB at 1 kHz. The loop is cut at a 1 kOhm resistor in front of
  the CMFB amplifier gate, where a current of v/R stands in for a series source.
- **The first version had 51 dB of gain.** Its input pair was in strong inversion and its loads were
  not cascoded. A wide 1.2 um input pair, cascoded first-stage loads and a short high-threshold second
  stage with a cascode raised it to 69 to 72 dB.
- **CMFB margin was 51 degrees.** The sense resistors and the error amplifier's gate made a lag near
  the 8 MHz crossing. The capacitors across the sense resistors went from 54 fF to 250 fF.
- **The output common mode sat 20 to 50 mV low.** The fixed tail and the load currents did not balance,
  and the CMFB pair made up the difference with an input error. The fixed tail went from 12 to 11
  units, and what remains grows at low bias.
- **Stage two's loop crossed unity at only 8 to 19 MHz.** OTA2 ran OTA1's cell at 5 uA, and its 192 um
  input pair loaded C2 (0.8 pF) with about as much gate capacitance again, so the feedback factor was
  near 0.4. The synthesis then called for C2 to shrink by 93%. OTA2 now runs at 10 uA with a 48 um pair
  and a 0.86 pF Miller capacitor, which gives 33 to 43 MHz (ota2_loop at tt, schematic), and x2's
  full-scale unit was halved to 0.125 V per side, which halves the load conductance relative to C2.

## Quantizer and retiming

- **A NAND SR latch gave 15 mV of systematic offset.** Its input load depends on its stored state.
  Matched inverters with a low trip point now drive a NOR SR latch, and the offset is below 1 mV.
- **Q1 decided against a 1 mV input at ff_hot, 27 C.** The inputs, through 5 kOhm, were kicked down
  about 230 mV when the 8 um tail switched, while the reference pair on vref stayed put. The tail is
  now 2 um, so the source node falls slowly.
- **The delay line spread from 5.3 to 10.6 ns.** Its kit inv_1 drivers' resistance varied with corner.
  Strong drivers (inv_4, buf_4) took that out.
- **Receiver trip-point shifts added up.** Both RC sections ramped the same way. The second driver is
  now a buffer, so the ramps alternate and the shifts cancel.
- **Kit inverters on slow ramps took 0.8 to 1.2 ns at ss_cold.** At 1.08 V and -40 C the thresholds
  leave almost no overlap. Own receivers with 0.5 um channels brought the ss/ff delay ratio from 1.82
  to 1.54.
- **The thresholds of a ladder about vdd/2 moved at the supply corners.** The signal pair sits at
  the 0.6 V output common mode and the reference pair sat at vdd/2, and their gains differ with the
  gap, so the flash decided at 0.50 to 0.64 of its taps at ss_cold and 1.41 to 1.52 at ff_hot (model
  block runs in the CI check of commit a7f8da7), and flash_decisions missed at both. The ladder's
  middle is now tied to vref. On the first try with the same tap fractions the flash block decided
  at about 0.76, 0.70 and 0.80 of the taps at tt, ss_cold and ff_hot: during the decision the
  comparators' kickback pulls the taps' common mode down by about 100 mV (0.15 pF on each tap),
  while stage two holds x2, and with the old ladder the taps had also been pumped 55 mV up before
  each edge. The taps are now 1.32 times the thresholds wanted, and the flash block run put the
  decisions at 0.91 to 1.04 of them at tt, 0.84 to 0.98 at ss_cold and 0.96 to 1.12 at ff_hot
  (outside CI).
- **Balancing the retiming latch did not balance DAC1 (attempt 1 on the edge charge).** The model's
  block runs showed falling data reaching DAC1's steering switches 92 ps after rising data at tt
  (164 ps at ss_cold, 57 ps at ff_hot), and a bench of the retimer alone (schematic, 30 fF on each
  bit, outside CI) put 60 to 136 ps of it in the retiming latch: a rising bit started when the NMOS
  clock gate, on clk_late itself, opened, and a falling bit waited for clk_lateb one inverter later
  and then for a series pair of 1 um PMOS. With both clocks one stage after clk_late (clk_lateb
  through the inverter, clk_n through a 3 um and 6 um always-on transmission gate, with the 10 fF
  route of clk_n in place), a 3 um PMOS pair and a 1.7 um output NMOS, the retimed bits rose and
  fell within 6 ps of each other at the three corners in the quantizer bench (20 fF loads, Gear at
  a 20 ps ceiling). In the CI check of that change (commit d322cd7, stopped after 40 minutes) the
  model's stage1_loop run then read the fall 44 ps earlier than the rise at the steering switches
  (60 ps at its 0.25 ns ceiling; 43.9 ps with a 50 ps ceiling on one level, outside CI), so the mean
  edge charge went from +2.0 to -1.2 fC a transition, while its change over -0.4 to +0.4 FS stayed
  1.85 fC (-1.96, -1.40, -0.11 fC against 1.30, 2.11, 2.66 fC). model.sndr_db read 64.47 dB at tt
  and 63.64 dB at ff_hot, against 64.55 and 61.56 dB. The skew that matters is at the steering
  gates, where DAC1's input inverter turns the latch's unequal edge rates into time, and the part
  of the charge that changes with input level, which sets the distortion, does not come from the
  skew. The same change moved the long runs' stops: the tt run stopped at 6.94 us (node test) and
  mismatch samples 2 and 3 at 2.13 and 3.57 us, where all three had finished before, so the change
  was taken back. The next attempt should time the steering from one clock edge for both signs and
  find the source of the level-dependent charge first.

## DAC

- **Test mode read -0.21% FS instead of zero.** In the first test_mode run at tt (schematic) the
  steering moved 40 ps later on falling data than on rising data (63 ps at ss_cold), because the
  complement went through an inverter while the true input drove its NOR directly. Every +1 pulse was
  lengthened by that skew, an error that follows the transition density. The true input now passes an
  always-on transmission gate sized to match the inverter, and dac_edge reads 3 to 7 ps of skew at the
  three corners (schematic). A row now holds the skew within 10 ps.
- **DAC1 now takes both rails of Q1's decision (attempt 2 on the edge charge).** A second retiming
  latch passes Q1's complement, and DAC1's NOR pair takes each input through an inverter of its own
  from one rail, so a move to +1 and a move to -1 are mirror images: whatever the latches' rise and
  fall times, both pulse signs have the same length, and the charge left at the virtual grounds
  changes sign with the direction of the move. The y1 pin gets a buffer, with an equal one on the
  complement, so the load of the cancellation logic stays out of DAC1's timing. Stage two's bits
  stay single-ended; each DAC2 element makes its pair locally with an inverter and an always-on
  transmission gate, as the old DAC did inside the cell. The model's block runs on the schematic
  stage one gave 74.65 dB at tt (`signoff sim` of the model at tt, outside CI), and on the extracted
  stage one 71.30, 63.07 and 62.47 dB at tt, ss_cold and ff_hot, against 64.55, 62.29 and 61.56 dB.
  The charge common to both directions went from +1.30, +2.11, +2.66 fC at -0.4, 0, +0.4 FS to
  -0.45, +0.25, +0.79 fC at tt (extracted). The test-mode run at tt (`signoff sim`, extracted stage
  one, before the dt inverter below was widened, outside CI) read +0.063 %FS at zero against -0.173
  %FS in CI before, so the modulator's own offset of C9 was this charge.
- **The drawn DAC1 skewed by 15 ps at ss_cold.** On the extracted stage one dac_edge read -15.0 ps at
  ss_cold, -8.7 ps at tt and -5.6 ps at ff_hot, where the schematic read -2 ps: dt carries 15.1 fF
  of wire and dbar 12.8 fF. The dt inverter is 15% wider, and dac_edge reads -5.4 to -1.5 ps over
  the nine corners and temperatures (extracted, outside CI).
- **Part of the edge charge follows the input level.** With the level-dependent part of the table
  removed, the model gives 75.7, 73.6 and 75.1 dB at tt, ss_cold and ff_hot, and with the table's
  mean alone 75.9, 73.3 and 74.1 dB, so what is left of the distortion is the part that moves with
  level. A stage1_loop run with 40 measured clocks per level instead of 12 (outside CI) read
  -1.03, +0.12, +1.03 fC at tt and -0.88, +0.09, +0.57 fC at ss_cold, the same in both halves of
  each level, so it is not the spread of a few transitions. Its source is not found yet.

## Whole-modulator run time

- **CI stopped OTA1's loop runs after 30 minutes.** With every run started at once, eight of the
  nine ota1_loop runs gave no value in the CI check of commit 65338c7 (96 minutes, 662 CPU-minutes
  on 8 cores). Each of the deck's five analyses computes its own operating point by gmin stepping,
  about 1,300 Newton iterations, and with sparse 1.3's pivot order the matrix of three extracted
  stage ones filled in from 32,420 to 91,753 entries, so factoring took 442 of the 546 s of one
  operating point. With KLU the whole bench took 50 CPU-seconds at tt, 27 C, against about ten
  CPU-minutes, and printed the same figures to every digit of the gain and margins (outside CI).
  The DAC edge bench had the same fault (factoring 720 of 1,023 s) and took 79 CPU-seconds instead
  of 443 with the same dead times and skew; ota2_loop read within 0.001 dB and 0.004 degrees. The
  modulator's matrix fills in only from 15,579 to 6,811 entries, and KLU gave it nothing (46.4
  against 45.7 CPU-seconds for its first 300 ns), so the long runs keep sparse 1.3, and noise1
  keeps it because KLU gives wrong .noise results. In the CI check of commit a7f8da7 every loop
  and DAC edge run finished, with the same figures as before, and CI took 70 minutes and 512.5
  CPU-minutes, the long runs most of it.
- **The first whole-modulator run would have taken over an hour.** Each PSP device costs about 11 us of
  model evaluation per Newton iteration here, and the first netlist had about 550 transistors, so one
  iteration took 7.5 ms. With reltol 1e-4 the run also needed about 11,500 time points per us. Three
  changes brought 1 us of simulated time from 271 s to about 100 s. The retimer's five kit flip-flops
  (34 devices each) became static latches that are transparent while the delayed clock is high, which
  retime exactly as the flip-flops did because each comparator's SR latch holds its decision from
  about 1.3 ns after one clock edge to 0.4 ns after the next. The DAC's non-overlap generator lost its
  four delay inverters, the cross-coupled NOR pair alone giving 20 to 97 ps of dead time (dac_edge,
  schematic). The simulator runs with reltol 1e-3 and trapezoidal integration.
- **The step control failed at the supply node.** ngspice stopped with "timestep too small" at the
  supply node on about one run in three, at tt, ss_cold, ff_hot and in mismatch samples, from 5 ps to
  10 us into the run, mostly at the delayed retiming edge. Removing the behavioural charge counters,
  raising itl4 to 100, or gmin with rshunt did not cure it, and abstol of 1e-10 only moved it. A run
  that stopped at 1.0075 us every time went through once the 1 ohm and 1 nF supply network was
  removed, and so did a mismatch sample that had stopped at 4.8 us (that retry also had abstol at
  1e-10, which CI does not set). The bench now ramps the supply at
  the pin with no series impedance, and power comes from the bench sources' own currents, averaged
  by the post script over the simulator's time points.
- **The step control still failed at the reference node.** With the supply at the pin, a mismatch
  sample stopped at 2.48 us, again at the delayed retiming edge, now naming the reference node. Gear
  integration made it fail at 0.22 us. With abstol of 1e-11, vntol of 50 uV and a 1e11 ohm shunt on
  every node, relaxed settings that the kit's issue tracker gives for such failures, the same sample ran
  past that point, and so did abstol of 1e-10 with vntol of 10 uV. Without the shunt it failed at
  0.29 us. The shunt in turn stopped two bias_startup runs, so every bench runs with abstol of 1e-11
  and vntol of 50 uV, and only the two whole-modulator benches add the shunt. A 50 uV node tolerance
  is about 0.02% of the current in R1, and 10 pA a volt of shunt is far below any current the rows
  depend on.
- **The reference node failed next.** A CI run with these settings still stopped the nominal tt
  modulator run at 5.06 us, at the reference node, which the bench fed through 10 ohm. Each node
  that has failed so far was fed from an ideal source through a few ohms, which with its own few
  hundred fF gives a time constant of picoseconds beside steps of a hundred. The reference is now
  driven at the pin as well.
- **The clock and input pins failed after that.** In the next CI run a mismatch sample stopped at
  0.657 us at the clock node and the tt test-mode run at 3.07 us at vinp, both fed through 50 ohm.
  The same mismatch deck with 1 pF of pin capacitance at clk, vinp, vinn and test ran past 1.5 us
  (one run, outside CI). With 1 pF at every 50 ohm pin in the bench, a CI run still stopped two
  other mismatch samples (at vinp after 1.79 us and at clk after 0.81 us) and the nominal tt run at
  11.7 us, which had gone through without the capacitors. The pins' time constant is not the cause,
  and the capacitors were taken out again. The failures always fall at a clock, retiming or
  comparator edge, and the node named is only where the error showed. The runs that stop are listed
  in the pending list with their rows, and finding the device behind them is the next step (mismatch
  sample 3 stops at 0.657 us every time, so it can be cut down block by block).
- **The step failures were traced to the integration, at two kinds of node.** We cut the failing
  decks down block by block, outside CI, on the schematic of the first cut, and ran each cut for
  20 us. The runs are deterministic, so a cut either reproduces its stop or does not.
  - With the trapezoidal rule, a deck of the five comparators, the ladder, the retimer and the DAC
    switches, fed from fixed sines at mismatch sample 3, stops at 0.254 us with a 1 ns ceiling. At
    the stop, the comparator's output inverter node alternates by up to 40 mV from point to point
    and the step has grown to 0.9 ns with nothing switching. The same deck runs the whole 20 us
    when the kit's MIM capacitor is replaced by its own capacitor model without the 55 mOhm series
    resistor of the kit's cap_cmim subcircuit. That resistor gives every MIM capacitor an inner node
    with a time constant of femtoseconds, and the trapezoidal rule rings on such a node without
    decay. The ringing current reaches the comparator and ladder nodes, and the truncation-error
    test then fails at every step size down to 1e-21 s. On the whole modulator with a 1 ns ceiling,
    sample 3 stopped at 5.79 us with the kit's capacitor and completed with the resistor-free one.
  - With Gear integration, which does not ring, the retiming delay line fails instead. The delay
    line with its output inverter and the five retiming latches alone, clocked as in the
    modulator, stops at 0.51 us with a 2 ns ceiling, in the second receiver's transition. Every
    Gear stop we saw (the typical run at 1.60 us with a 1 ns ceiling, sample 3 at 16.98 us, the
    cut decks) fell in that transition, where a step of about 0.8 ns had just been accepted on the
    slow RC ramp before the receiver output fell. Receivers with 0.13 um channels instead of 0.5 um
    ran the whole 20 us of the same cut. Gear also rejected about a quarter of its steps on the
    delay line alone and took up to 10 Newton iterations a point on the whole modulator.
  - The kit's capacitor model cannot change, so the long benches now use Gear, which does not
    ring, with a 0.25 ns ceiling, short against the receiver and latch transitions. Runs with
    larger ceilings are cheaper but not converged (the trapezoidal typical run at 1 ns read -1.38,
    -2.18 and -0.43 %FS, and the retimed bits rang by 74 mV beyond the rails).
  - This is not a cure. In the CI check of this change the ss_cold modulator run with Gear at
    0.25 ns still stopped at 5.53 us, 0.57 ns after a clock edge while the comparators regenerate.
    The step failures stay open, and the next step is a cut-down deck of that run.
- **Test mode moved to a bench of its own.** A fourth segment in the modulator run would have made the
  longest CI run longer still. The test-mode bench holds the pins at +0.4 FS at every corner.

## Stage one drawn

- **DAC1's edge skew followed the wire on its input.** On the first extracted stage one the skew
  was +2.4 ps at tt, -23.0 ps at ss_cold and +19.1 ps at ff_hot (limit 10 ps). Equal wire added to
  both NOR inputs made it worse (+21 to +39 ps with 8 fF each on the schematic), because the true
  path copied the slow edge of d1 through the always-on transmission gate while the complement
  path got a fresh edge from its inverter. An inner inverter now drives both paths, the true one
  through a second inverter and the complement through the transmission gate, and the layout puts
  DAC1's logic between its two steering pairs with dt, db, g0 and g1 on tracks of equal length.
  The extracted skew is -3.4 to +2.9 ps at the three corners and three temperatures (dac_edge on
  the extracted stage one, outside CI).
- **Equal units for the matched resistors.** R1, Rd1 and the replica pair are strings of one 1 kOhm
  rppd unit, 20, 19 and 20 of them, so the netlist that is simulated has the same contact heads as
  the drawn array and the ratios are counts. Roff is drawn at R1's width, 40 R1 long from the same
  fit, so rppd's width bias no longer enters the idle offset against Rd1.
- **The shared cells lost their wire estimates.** LVS refuses the ideal capacitors of the
  estimates, so ota, cap_trim, dac_switch and test_switch carry none. Stage one is simulated from
  its extraction, and stage two adds estimates on its own nets (plates, virtual grounds, outputs,
  DAC2 resistor heads). OTA2's inner nodes and DAC2's steering gates now carry no estimate, which
  is a gap of about 40 fF against the first cut.
- **The loop benches open the loops at the capacitor plates.** A(0) is the pin-to-output gain at
  1 Hz divided by the resistor divider at the virtual ground, a ratio of unit counts. Stage one's
  CMFB margin can only be reached through the ports once the cell is extracted, so it is estimated
  from the reference-to-output common-mode response, T = H/(1 - H). This reads 2.5 to 4 degrees
  below a cut inside the amplifier, because the sense capacitors divide against the CMFB gate, so
  the estimate errs low. Stage two is not drawn, and ota2_loop still cuts at the CMFB resistor.
- **OTA1's common-mode loop lost its margin once drawn.** The CMFB sense network passes the
  output common mode through its resistors with unity gain, but through its capacitors only as
  2Cs/(2Cs + Cp), where Cp is the CMFB gate with its wiring. In the first drawn stage one, cmg ran
  about 250 um along channel C between the z2 and vbc2 tracks and 90 um along channel B beside vbc2
  and cd1, which put 78 fF on the gate, and the port estimate read 45.8 degrees at ff_hot, -40 C,
  trim code 0 (ota1_loop on Magic's extraction). The sense capacitors are now 24 um squares
  (870 fF each) with their top plates on cms, the CMFB series resistor sits at the end of channel C
  beside the spines, and cms and cmg run between the outp and outn tracks in both channels. Magic
  now finds 19 fF from cms and cmg to nets other than the outputs, against 93 fF before. The worst
  estimate is 60.3 degrees (ff_hot, -40 C, code 0), with 64.3 at tt and 67.5 at ss_cold, on the
  finger-merged extraction (ota1_loop at the three corners, run on a copy of this tree).
- **The larger sense capacitors load both OTAs.** OTA1's differential margin fell by 3 to 4 degrees
  (66.2 worst, ff_hot, 105 C), and its loop crossing by about 3% (35.5 MHz at tt, 27 C, code 0,
  against 36.5). OTA2 shares the cell. On the schematic its common-mode margin is 57.7 degrees worst
  (57.6 before), its differential margin 84.1 degrees (88.6 before), and its gain is unchanged. The
  noise1 estimate stays at 30.4 uV (ss_cold, 105 C).
- **The finger merge reads the loops optimistically.** At ff_hot, -40 C, code 0, Magic's
  finger-by-finger extraction gives 57.4 degrees of common-mode margin against 60.3 on the merged
  netlist, and 65.7 against 67.1 degrees of differential margin. The gap is in the transistor
  model, not in the nets. One NMOS of four 4 x 1 um fingers, biased alike at ff and -40 C, carries
  the same drain current to 1e-9 as a single device with ng = 4, but its gate current at 10 MHz
  is 2.8% higher and its gate-to-drain current 4.8% higher (an operating-point and AC check of the
  two forms). The merged netlist follows the schematic's convention (one device with ng fingers),
  and the row holds on both netlists.
- **The extraction listed every finger as a transistor.** Magic's netlist of stage one held 299
  MOS devices against about 80 in the schematic, because each finger of a multi-finger device came
  out as a device of its own on the same four nets. In the long runs the transistor model takes
  most of the time, so `layout/merge_fingers.py` joins the fingers of each device again (widths
  summed, ng set, diffusion areas and perimeters summed at the net they sit on) and the models
  configuration simulates that netlist, with every wire capacitance kept. On a 3.5 us cut of the tt
  modulator run with the trapezoidal rule the time points stayed within 0.3% (18,063 against
  18,017) and the CPU time fell from 679 s to 486 s, with x1 and x2 common modes within 10 uV.
  One mismatch draw per device also matches the schematic, where every finger of the extraction
  drew its own.
- **Substrate ties between every two load pieces.** The kit allows no part of an N+ diffusion in the
  p-well to lie more than 20 um from a substrate tie (LU.b). OTA1's load pieces are 12/4 um devices
  about 9 um long, so a group of four between two ties leaves the middle pieces' far ends beyond 20
  um. The amplifier's NMOS row has a tie between every two pieces, as its PMOS row has between the
  input pieces. The kit's deck, as the sign-off DRC runs it, flags only a diffusion that lies wholly
  beyond 20 um of every tie, and would not catch a piece that is only partly beyond; an exact
  distance measurement on the drawn GDS (a one-off script outside the repository) puts every part of
  N+ diffusion within 17.7 um of a tie and every part of P+ diffusion in the n-wells within 15.9 um
  of a well tie.
- **The DAC edge bench is slow on the extracted stage one.** Its operating point needs gmin
  stepping, and a run took from about 7 to 27 minutes of wall time on the loaded machine, against
  about a minute on the schematic. It holds the rows, but it is no longer a short bench for the
  layout fault's reruns. The cause was the sparse solver's fill-in (see Whole-modulator run time):
  with KLU a run takes one to two CPU-minutes, and the layout fault (DAC1's always-on gate drawn
  at the far end of the switch row) is a [[fault]] entry that draws, extracts and reruns it; the
  patched copy read 64.89 ps of skew at tt, 27 C (one run, outside CI).

## Crossed corners

`make crossed` runs the block benches once, outside CI, at corners that cross the locked ones
(`signoff/crossed/crossed.toml`): slow transistors with fast passives at 1.08 V and -40 C, fast
transistors with slow passives at 1.08 V and 105 C, fast passives on typical transistors at 1.2 V
and -40 C, and sf and fs transistors for the comparators and the DAC switch. Each short bench also
runs at -40, 27 and 105 C where its row asks, with stage one extracted and the other cells as
schematics. The first table is from the run on the circuit with x2's 0.1 V unit and the long runs'
step pacer (`make crossed`, outside CI, at `-j 2`, while the long runs of the final evaluation
shared the machine). Every row is met on the block benches, whose OTAs are biased by an ideal
10 uA source. In the analog top, with the bias block's own current, OTA2's common-mode loop at
slow transistors with fast passives, 1.08 V and 105 C fails: it rings after a kick, close to
oscillation. noise1_stretch, the 25 uV stretch goal, reads 21.88 to 29.60 uV and misses it at six
of the nine points, as at the locked corners. The second table is the run on commit a57b329 (the
two-rail DAC1, the vref-centred ladder and the CMFB mend of C10), and the third is the first run,
before the CMFB mend, which the notes after it discuss.

| Row | Limit | Worst, final circuit | Where | Result |
| --- | --- | --- | --- | --- |
| ota1_gain | at least 60 dB | 69.94 dB | slow with fast passives, 105 C | met |
| ota1_pm | at least 55 deg | 66.72 deg | fast passives cold, 105 C | met |
| ota1_cm_pm | at least 55 deg | 61.03 deg | fast passives cold, -40 C | met |
| ota2_gain | at least 60 dB | 70.88 dB | slow with fast passives, 105 C | met |
| ota2_pm | at least 55 deg | 82.93 deg | fast passives cold, 105 C | met |
| ota2_cm_pm | at least 55 deg | 58.15 deg | slow with fast passives, -40 C | met on an ideal 10 uA bias, fails in the analog top at 1.08 V, 105 C |
| noise1 (estimate) | at most 40 uV | 29.60 uV | fast with slow passives, 105 C | met |
| quantizer | at most 4 ns | 1.337 ns | slow with fast passives, -40 C | met |
| quantizer_recovery | 0 | 0 | every crossed corner, sf, fs | met |
| bias_startup | at most 2 us | 0.960 us | fast with slow passives, 105 C | met |
| dac_break_before_make | at least 0 ps | 52.84 ps | sf, 105 C | met |
| dac_edge_skew | within 10 ps | -5.41 ps | slow with fast passives, -40 C | met |
| fs_headroom | at least 0 % | 2.68 % | slow with fast passives | met |

| Row | Limit | Worst on a57b329 | Where | Result |
| --- | --- | --- | --- | --- |
| ota1_gain | at least 60 dB | 69.21 dB | slow with fast passives, 105 C | met |
| ota1_pm | at least 55 deg | 66.68 deg | fast passives cold, 105 C | met |
| ota1_cm_pm | at least 55 deg | 61.01 deg | fast passives cold, -40 C | met |
| ota2_gain, ota2_pm, ota2_cm_pm | 60 dB, 55 deg, 55 deg | 70.89 dB, 84.48 deg, 58.14 deg | slow with fast passives at 105 C; fast passives cold at 105 C; slow with fast passives at -40 C | met in all nine runs on the bench's ideal 10 uA bias, with its node shunt below (8 of 9 before) |
| noise1 (estimate) | at most 40 uV | 29.59 uV | fast with slow passives, 105 C | met |
| quantizer | at most 4 ns | 1.337 ns | slow with fast passives, -40 C | met |
| quantizer_recovery | 0 | 0 | every crossed corner, sf, fs | met |
| bias_startup | at most 2 us | 0.960 us | fast with slow passives, 105 C | met |
| dac_break_before_make | at least 0 ps | 52.84 ps | sf, 105 C | met |
| dac_edge_skew | within 10 ps | -5.41 ps | slow with fast passives, -40 C | met |
| fs_headroom | at least 0 % | 2.68 % | slow with fast passives | met |

- **ota2_loop found no operating point at fast passives, -40 C.** Dynamic and true gmin stepping and
  source stepping all failed, and the transient fallback stopped at node ib0 with KLU. The same deck
  with sparse 1.3, or on KLU with the stage two and DAC element of commit 13d40d7, also failed the
  stepping methods but found the point through the transient fallback, so the bench's operating
  point is marginal at that corner whichever stage two it holds, and the two-rail inputs tipped
  it. KLU reported the matrix singular at the models' internal nodes (a PSP noise node, a
  resistor's inner node in OTA2's bias string), which float while the bias strings carry no
  current. The bench now puts a 1e11 ohm shunt on every node, as the long benches do, and the
  fallback then finds the point: `signoff sim` of ota2_loop, on its ideal 10 uA bias, met every
  row at all nine crossed runs (worst 70.89 dB, 84.48 deg, 58.14 deg CM) and at the nine locked
  ones (worst gain 72.85 dB at ss_cold, 105 C, as in CI before the shunt); in the analog top its
  common-mode loop fails at slow transistors with fast passives, 1.08 V and 105 C (above). A
  starting point by .nodeset was tried first: it passed at fast passives and -40 C but lost the
  point at tt, 27 C.

| Row | Limit | Worst, first run | Where | Result |
| --- | --- | --- | --- | --- |
| ota1_gain | at least 60 dB | 69.21 dB | slow with fast passives, 105 C | met |
| ota1_pm | at least 55 deg | 69.22 deg | fast passives cold, 105 C | met |
| ota1_cm_pm | at least 55 deg | 46.03 deg | slow with fast passives, -40 C | missed, as at the locked corners |
| ota2_gain | at least 60 dB | 70.89 dB | slow with fast passives, 105 C | met |
| ota2_pm | at least 55 deg | 88.92 deg | fast passives cold, 105 C | met |
| ota2_cm_pm | at least 55 deg | 56.91 deg | slow with fast passives, 27 C | met |
| noise1 (estimate) | at most 40 uV | 29.81 uV | fast with slow passives, 105 C | met |
| quantizer | at most 4 ns | 1.321 ns | slow with fast passives, -40 C | met |
| quantizer_recovery | 0 | 0 | every crossed corner, sf, fs | met |
| bias_startup | at most 2 us | 0.621 us | fast passives cold, -40 C | met after the bench fix below (the first run stopped with "timestep too small" at node vddb) |
| dac_break_before_make | at least 0 ps | 55.96 ps | sf, 105 C | met |
| dac_edge_skew | within 10 ps | -8.24 ps | sf, 105 C | met, with 1.8 ps to spare |
| fs_headroom | at least 0 % | 2.68 % | slow with fast passives | met |

- The bias start-up run that stopped is a simulator stop in the supply-ramp bench, not a missed
  start-up. The bench's 1 ms transient still held the 10 ns, 1 us and dip instances, and the 1 us
  instance starts up at 0.48 us inside that transient's 0.5 us steps, where ngspice stopped at
  node vddb. The bench now holds those three supplies at zero for the 1 ms transient. At fast
  passives and -40 C it then gives 0.621 us, and at ss_cold 0.701 us as before (`signoff sim ...
  bias_startup` on the crossed and the locked configuration).
- OTA1's CMFB sense network has unity gain through its resistors but only 2Cs/(2Cs + Cp) through
  its capacitors, and the drawn cms and cmg nets add about 100 fF to Cp (78 fF on cmg, 35 fF of it
  against vbc2 and 20 fF against z2), which puts a lag near the 11 MHz crossover. On the extracted
  netlist edited in place, 24 um sense capacitors alone gave 54.3 deg, and with the cmg route also
  kept off vbc2 and z2 they gave 57.9 deg at slow transistors with fast passives and -40 C and
  56.9 deg at ff_hot and -40 C (differential margin 72.0 to 69.1 deg). Neither change is made yet.
- Comparator decisions depend on the step. The quantizer bench's decisions are right at every
  locked and crossed corner with its 50 ps ceiling, but with ceilings of 100 ps to 1 ns the same
  deck decides up to all 20 of its 0.5 and 1 mV decisions wrong (inputs up to 10 mV at 1 ns). The
  latch regenerates with a time constant of about 45 ps at tt, 25 to 30 ps at ff_hot and 150 ps at
  ss_cold, and a step longer than about twice that flips the sign of the growing difference at
  every point. Gear at 0.25 ns still gave 9 wrong decisions at tt, and trtol=1 gave none, so the
  long benches' step control is the likely cause of C3.
- DAC1's skew at sf, 105 C is the closest crossed figure to its limit. The skewed corners move the
  inverter against the transmission gate, which the locked corners do not.

## Long runs on the finger-merged stage one

The tt and ss_cold modulator runs (`signoff sim ... modulator`, Gear at 0.25 ns, stage one from the
finger-merged extraction, the other blocks schematic) both completed. Neither stopped.

| Figure | tt | ss_cold |
| --- | --- | --- |
| DC error at -0.4, 0, +0.4 FS | -0.008, -0.149, -0.327 %FS | -0.013, -0.214, -0.454 %FS |
| power | 1.004 mW | 0.581 mW |
| Q1 decisions against x1 | 0 | 0 |
| flash decisions against x2 | 0 | 84 |
| retimed bits beyond the rails | 16.9 mV | 24.7 mV |
| time points, iterations | 119,600, 432,200 | 116,320, 422,560 |

- **The flash thresholds shrink at ss_cold.** Read from the decisions, the four comparators trip at
  about -118, -37, +37 and +124 mV of x2, which is 0.70 to 0.73 of the ladder's -169, -56, +56 and
  +169 mV. The ladder sits at vdd/2 (0.54 V) and x2 at 0.59 V, so at 1.08 V and -40 C the reference
  pair of each StrongARM has less overdrive and less gm than the signal pair, and the reference
  counts for less. The cascade still converts (the DC errors above), but the decisions that the
  row counts are wrong by its own rule, so flash_decisions stays listed until the reference pair
  sees the signal's common mode.
- **The retimed bits overshoot at the retiming edge.** Every bit goes up to 24.7 mV above vdd and
  21.7 mV below ground at ss_cold (13.8 and 9.8 mV at tt), at 0.30 of the clock period, which is the
  retiming clock's rising edge. The Gear runs show no ringing from point to point, so this is the
  output inverters' gate-to-drain kick as their inputs switch, not the integration. The row's
  20 mV was chosen to catch the trapezoidal rule's ringing, and it stays as it is.
- **The ss_cold run stops again after the CMFB mend.** In the CI check of the mended stage one the
  ss_cold modulator run stopped with "timestep too small" at 3.688 us, trouble at node clk, and
  the earlier ss_cold stop (5.532 us, before the finger merge) fell at the same phase, 0.56 ns
  after the rising clock edge. We ran the deck again to the stop with every node saved from
  3.67 us and it stopped at the same point. The five comparators are regenerating there: their
  integration nodes fall from 1.1 V to 0.1 V in 250 ps, Q1's outputs have begun to fall, and the
  accepted steps had grown again from 5 ps to 70 ps. The pin clock (50 ohm into two inverter
  inputs, a node of about 0.5 ps) moves by 1 to 2 mV from point to point as the comparator
  clock buffer kicks it. A step of 3e-22 s that is still refused means a charge or current that
  jumps, so the next step is to find which device's charge is discontinuous at that point. The
  test-mode run at ff_hot stopped at 4.568 us with trouble at node vinp, 5.86 ns after a rising
  edge, near the retiming edge, where the pin sits on R1 with the series NMOS open.
- **Each long run costs about 430,000 Newton iterations**, almost three times the 150,000 of the
  plan, and about 45 CPU-minutes on this machine while shared.

## Long runs with the two-rail DAC1

CI check of commit a57b329 (`.ci/run` on a clean clone; Gear at a 0.25 ns ceiling, stage one
extracted and finger-merged):

| Run | DC error at -0.4, 0, +0.4 FS or test, near FS | Other figures | Iterations |
| --- | --- | --- | --- |
| modulator tt | +0.228, +0.023, -0.133 %FS | flash errors 0, rails 18.8 mV, 1.005 mW | 442,810 |
| modulator ss_cold | stopped at 4.532 us | | |
| modulator ff_hot | stopped at 0.975 us | | |
| samples 1, 2, 4, 5 | 0.152, 0.389, 0.320, 0.117 %FS worst | rails 18.3 to 20.2 mV, flash errors 16 in sample 1 | 441,355 to 447,147 |
| sample 3 | stopped at 7.945 us | | |
| test mode tt | +0.029, -0.265 %FS | x2 0.203 V near FS, rails 18.9 mV | 304,311 |
| test mode ff_hot | +0.025, -0.238 %FS | x2 0.276 V near FS, rails 13.3 mV | 310,182 |
| test mode ss_cold | stopped at 0.220 us | | |

- **The DC error is now a gain error.** At tt the three levels read +0.228, +0.023 and -0.133 %FS,
  -0.45 %FS per FS of slope with 0.02 to 0.05 %FS of offset, where commit a7f8da7 read -0.017,
  -0.193 and -0.353 %FS: the offset was the mean edge charge, and the slope was there before.
- **The stops moved again.** Four of the eleven runs stopped: the ss_cold modulator run again (at
  4.532 us instead of 3.688 us), and three runs that had finished before (the ff_hot modulator run,
  mismatch sample 3 and the ss_cold test-mode run). Sample 4 and the ff_hot test-mode run, which had
  stopped, finished. The circuit change moved every trajectory.
- **The ss_cold test-mode stop is a comparator left metastable (C1).** It stops 0.22 us into the run,
  1.7 ns after a clock edge, so it was cut down and rerun with every node saved (`ngspice` on the CI
  deck with `.save all`, outside CI; the same stop at 2.20436e-07 s). x1 is near zero just after the
  supply ramp, so Q1's latch nodes hung at 0.52 to 0.53 V for about 0.5 ns while the step grew back
  to 0.1 to 0.25 ns, against a regeneration time constant of about 150 ps at ss_cold. When the latch
  left the balance, successive points read 0.507/0.545, 0.631/0.426 and 0.297/0.764 V on its two
  nodes: the difference changed sign at every step. That is the implicit integrator on a growing
  mode with a step longer than its time constant, where each step multiplies the difference by
  1/(1 - h/tau), a negative number; the real latch only grows. The next step then found no Newton
  solution at any size. The node named, clk, is not where the fault is. Neither the truncation
  test nor the 0.25 ns ceiling stops this: the latch nodes hold a few fF, so their charge errors
  fall under ngspice's charge tolerance (chgtol 1e-14 C), and trtol 7 loosens the test further.
  The cure belongs in the step control for the latch nodes. The same CI deck was run whole with
  other step-control settings (ngspice, outside CI, the same cells):

  | Setting | Result | Points, iterations | test, near FS | flash errors, rails |
  | --- | --- | --- | --- | --- |
  | trtol 7, 0.25 ns (CI) | stopped at 0.220 us | | | |
  | trtol 1, 0.25 ns | completed | 143,663, 474,385 | +0.024, -0.213 %FS | 8, 26.7 mV |
  | trtol 1, 1 ns | completed | 127,796, 462,924 | +0.033, -0.213 %FS | 10, 26.8 mV |

  With trtol 1 the truncation test follows the latches, the run completes at both ceilings, and
  the DC figures agree within 0.01 %FS between 0.25 and 1 ns. The cost is about half as much
  again as CI's test-mode runs (304,311 iterations at tt), so trtol 1 alone does not fit the
  budget either; runs with chgtol 1e-16 (0.25 and 1 ns) and 1e-17 (1 ns) had used over 80
  CPU-minutes each, more than the trtol 1 runs, and were then stopped unfinished, so they gave no
  figures. The flash errors and the 26.7 mV on the rails at ss_cold are the circuit's (flash
  thresholds at 0.84 to 0.98 of the wanted ones there; the output stages' kick), though the rail
  figure also grows with a finer step (next section).

## Where the long runs stop

The runs that stopped in the CI check of commit a57b329 were run again by hand from CI's own decks
(ngspice, outside CI, one thread each, stage one extracted), first unchanged with every node
saved, then with one setting changed at a time.

| Run | Stop (CI deck, every node saved) | Phase after the rising clock edge | What moves there |
| --- | --- | --- | --- |
| modulator ff_hot | 0.974614 us, node clk | 5.86 ns | second delay-line receiver: r2 through its trip point, s4 from 1.17 to 0.81 V in two 0.25 ns steps, clk_late starting up |
| mismatch sample 3 | 7.944790 us, node vinp | 7.29 ns | the same receiver: s4 from 0.50 to 0.39 V and clk_late from 0.29 to 0.64 V in 93 ps |
| modulator ss_cold | 4.531827 us, node clk | 0.58 ns | all five comparators regenerating (input drains down to 0.1 V), steps of 50 to 70 ps |
| test mode ss_cold | 0.220436 us, node clk | 1.7 ns | Q1 left metastable after the supply ramp (above) |

Each stop reproduced to the same time point, so the runs are deterministic. In the three new ones
no node alternated from point to point before the stop, unlike the test-mode case.

| Change (outside CI) | ff_hot | sample 3 | ss_cold | test mode ss_cold | tt |
| --- | --- | --- | --- | --- | --- |
| itl4 50 and 300 instead of 10 | the same 6,757 points and the same stop | | | | |
| trtol 1, 1 ns ceiling | stopped at 7.302 us (node test) | stopped at 13.756 us (1,145,938 iterations by then) | completed, 679,871 iterations | completed, 462,924 iterations (above) | completed, 701,753 iterations; test mode 479,796 |
| KLU instead of sparse 1.3 | completed, 454,312 iterations; +0.202, +0.033, -0.127 %FS, 3 Q1 decisions against x1 | completed, 447,814 iterations; +0.212, -0.031, -0.300 %FS, 3 Q1 decisions against x1, 2 flash errors | stopped at 10.970 us (545,960 iterations by then) | stopped at 4.844 us | |

- **Newton's method fails from the last accepted point at every step size.** With itl4 at 50 or
  300 the ff_hot run took the same 6,757 points with the same 886 rejections and stopped at the
  same time; at 300 it spent 5,200 more iterations in the failed attempts, which cut the step by
  eight each time down to 3e-22 s. No earlier point needed more than ten iterations, and a step of
  a picosecond from an accepted state does not converge in 300, so the step control alone is not
  the cause: a device whose current or charge is not smooth at that state, or a Jacobian that is
  singular there, would do this, and which one is not found. The node that ngspice names is the
  first node of the netlist that fails the convergence test, and the pins (clk, vinp, test) come
  first and see every gate's charge current through 50 ohm, so the name points nowhere.
- **Neither trtol 1 nor KLU is a cure.** Each moved the stops (ff_hot, sample 3 and both ss_cold
  runs still stopped somewhere with one of them) and cost more: trtol 1 at a 1 ns ceiling took 1.5
  to 1.6 times CI's iterations with a quarter of its points rejected, and KLU took about seven
  iterations a point at ss_cold instead of 3.7. The two KLU runs that completed (ff_hot and
  sample 3) each counted three Q1 decisions against the sign of x1 beyond 10 mV, which the q1_sign
  rows hold to zero, where CI's runs on sparse 1.3 counted none: the decisions of a latch
  integrated with steps near its regeneration time are the solver's as much as the circuit's (C3).
  The long benches keep trtol 7, sparse 1.3 and 0.25 ns.
- **The trtol 1 runs show what CI's step leaves out.** At tt the three DC errors read +0.193,
  +0.029 and -0.118 %FS against CI's +0.228, +0.023 and -0.133 (within 0.035 %FS), but the
  retimed bits went 24.4 mV beyond the rails against 18.8 mV, and in the test-mode run x2 reached
  0.339 V per side seven clocks after the step from test mode to +0.95 FS (0.203 V in CI's run):
  Q1 decided 0 once, x1 went to +0.57 V, and all four DAC2 elements stayed high for eight clocks.
  At +0.95 FS stage one decides 0 only now and then, and each such clock hands stage two an error
  near its full scale; in the CI check of commit 8aef244 the ff_hot test-mode run peaked at 0.297 V
  the same way, 118 clocks into the segment. The rail row is not converged at CI's step, and the
  near-FS swing depends on where in the trajectory those 0 decisions fall.

### CI check of commit 8aef244

The same benches and settings, after the DAC2 rail subcircuit and stage one's dt parameter (which
move every trajectory); `.ci/run` on a clean clone:

| Run | DC error at -0.4, 0, +0.4 FS or test, near FS | Other figures | Iterations |
| --- | --- | --- | --- |
| modulator tt | +0.193, +0.049, -0.133 %FS | flash errors 0, rails 18.41 mV, 1.005 mW | 441,881 |
| modulator ss_cold | +0.246, +0.069, -0.212 %FS | flash errors 3, rails 25.15 mV | 421,220 |
| modulator ff_hot | +0.152, +0.063, -0.085 %FS | 1 Q1 decision against x1, rails 15.80 mV | 453,686 |
| samples 1 to 4 | 0.143, 0.389, 0.265, 0.329 %FS worst | sample 1: flash errors 16, rails 20.73 mV; sample 3: 2 Q1 decisions against x1 | 441,389 to 447,561 |
| sample 5 | stopped at 9.007 us, node vinp, 7.26 ns after the clock edge (the retiming receiver) | | 469,828 by then |
| test mode tt | stopped at 7.813 us, node clk, 0.36 ns after the clock edge (comparators) | | 408,116 by then |
| test mode ss_cold | stopped at 4.594 us, node clk, 0.56 ns after the clock edge (comparators) | | 232,166 by then |
| test mode ff_hot | +0.040, -0.229 %FS | x2 0.297 V near FS, rails 15.80 mV | 309,928 |

All three modulator corners completed this time, so mod_dc is met at every corner (worst
0.246 %FS at ss_cold). Three of the eleven runs stopped, at the same two kinds of place as before.

## Step control of the long runs

The runs that stopped were traced with the OSDI probe of design review C12 (an LD_PRELOAD library
that counts and logs each Newton solve), on CI's own decks, outside CI. Each stop is one Newton solve
that never converged, and ngspice then retries from the diverged point at every smaller step.

- **A latch regenerating across one step.** The ss_cold test-mode deck of commit 4cae629 with trtol 1
  failed a solve 0.3457 us in, 1.91 ns after a rising edge, with a step of 158 ps against Q1's
  regeneration time constant of about 150 ps. Newton cycled with a period of three iterations on
  Q1's output inverters and SR latch until it gave up. An implicit step of a latch has the Jacobian
  C/h - gm, which is near singular when the step is near the time constant, and the truncation test
  does not stop that step, because a latch that has barely left its balance point still moves slowly.
- **The retiming cascade in one step.** Mismatch sample 5 of the same commit stopped at 9.00726 us,
  7.26 ns after the rising edge, in a solve of 186 ps across the rise of the latch clock: a retiming
  latch's keeper node reached 8 V on the second iteration, a DAC2 element's NOR node 3e4 V on the
  seventh and 1e94 V on the tenth, and PSP103 returned NaN on the eleventh.
- **The supply ramp.** With the clock held during the ramp, an ss_cold run failed one solve at
  0.1577 us (recovered at a step of 62.5 ps), where the supply is at 0.85 V and the flash
  comparators' SR latches and the retiming latches settle into their power-up states, with a step of
  0.5 ns.

Profiles of the first 3 us at tt (CI's tt deck of commit 4cae629, one thread, Newton iterations a
clock from 2.0 to 2.9 us, where the loops convert):

| Step control | Iterations a clock | Failed solves in 3 us |
| --- | --- | --- |
| Gear, trtol 7, 0.25 ns ceiling (CI until now) | 831 | 2, recovered |
| trtol 1 | 1317 | 0 |
| trtol 1, 1 ns ceiling | 1317 | 2, recovered (start-up) |
| chgtol 1e-15 | 1185 | 0 |

A tighter truncation test everywhere costs 1.4 to 1.6 times the iterations and still left Q1 to fail
at ss_cold, so the step is now bounded only where the failures were, by a pacer
(`benches/include/step_pacer.sp`). ngspice has no step ceiling that varies in time, so each window
drives a quadrature pair of 1 pF capacitors on the bench with a sine whose amplitude opens inside the
window, and the truncation test on their charge holds the step near 0.11 of the sine's period. The
windows are read from the device's nodes, so they follow every corner:

| Window | Opens while | Step |
| --- | --- | --- |
| comparators | a StrongARM latch has left its precharge level and not split by half the supply | 11 ps |
| retiming edge | the second receiver's output has left the supply, until the latch clock's edge has passed through 0.5 ns, rising half only | 45 ps |
| approach | the second receiver's input is between 0.27 and 0.5 of the supply, rising half only | 90 ps |
| supply ramp | the supply is between 0.3 and 0.99 of its final value | 45 ps |

Elsewhere the ceiling went from 0.25 to 0.5 ns, and the clock is held low for the first 32 periods,
which also takes out the start-up failures of the ss_cold runs, where Q1 decided on an unbiased x1
near zero. The pacer's gates and capacitors are currents into 1 ohm, because a voltage source's
branch current into a capacitor enters Newton's convergence test. We also tried a breakpoint-free
clock (a tanh of a sine) to save the steps that each edge's breakpoints cost; the first edge was then
taken in one 0.5 ns step and the run stopped there, so the pulse source stays.

The eleven long-run decks of the final circuit (the pacer with its four windows, x2's 0.1 V unit)
were written by `signoff sim` and run outside CI under the probe's counter, one thread each, 13 at
a time on 8 cores, with stage one extracted. Every run completed, and the counter found no failed
Newton solve in any of them (recovered ones included):

| Run | Time points | Newton iterations | CPU s | Failed solves | DC error | Q1 against x1 | Flash errors | Rails |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| modulator tt | 131,783 | 465,364 | 3,420 | 0 | 0.219 %FS | 0 | 0 | 18.41 mV |
| modulator ss_cold | 140,334 | 488,144 | 3,583 | 0 | 0.269 %FS | 0 | 2 | 25.38 mV |
| modulator ff_hot | 132,636 | 465,998 | 3,401 | 0 | 0.177 %FS | 0 | 0 | 16.05 mV |
| mismatch sample 1 | 131,106 | 464,551 | 3,428 | 0 | 0.111 %FS | 0 | 18 | 20.59 mV |
| mismatch sample 2 | 132,242 | 468,050 | 3,481 | 0 | 0.380 %FS | 0 | 0 | 18.36 mV |
| mismatch sample 3 | 131,683 | 467,476 | 3,455 | 0 | 0.290 %FS | 4 | 0 | 17.96 mV |
| mismatch sample 4 | 132,276 | 469,410 | 3,280 | 0 | 0.345 %FS | 0 | 0 | 19.44 mV |
| mismatch sample 5 | 132,210 | 466,049 | 3,236 | 0 | 0.093 %FS | 0 | 0 | 19.34 mV |
| test mode tt | 90,361 | 311,135 | 2,215 | 0 | zero -0.020, +0.95 FS -0.206 %FS | 0 | 0 | 18.43 mV |
| test mode ss_cold | 96,096 | 325,528 | 2,297 | 0 | zero +0.048, +0.95 FS -0.321 %FS | 0 | 1 | 24.93 mV |
| test mode ff_hot | 90,193 | 309,314 | 2,173 | 0 | zero -0.020, +0.95 FS -0.146 %FS | 0 | 0 | 15.93 mV |

x2 near +0.95 FS in test mode read 0.152, 0.124 and 0.235 V per side at tt, ss_cold and ff_hot.
The CPU seconds are the simulator's own, with the machine shared; the eleven runs add up to 566
CPU-minutes, so the pacer does not pay for itself: a modulator run takes 464,551 to 488,144
iterations against 421,000 to 454,000 before, with a 24-clock shorter start-up. While the
clock is held low for the first 32 periods, the input drives the integrators to their rails (x1
and x2 at about 0.6 V per side with -0.4 FS at the input, tt run); the loops are back within 15
clocks of the first edge, 25 clocks before the first segment's 128-clock average begins.

The ten extra mismatch draws of `make robustness` (`--samples 10 --seed 17`, draws 170001 to
170010, the same decks that `signoff sim` writes there) also completed with no failed solve under
the counter, outside CI, 10 at a time on 8 cores: 465,699 to 472,916 iterations and 3,305 to 3,378
CPU s a run. Their DC errors read 0.101 to 0.465 %FS, Q1 decided against x1 in none, the flash
against x2 0 to 4 times (draws 170003 and 170009 the most), and the retimed bits left the rails by
17.67 to 21.06 mV, over 20 mV in draws 170002 (20.27), 170008 (20.18), 170009 (21.06) and 170010
(20.04 mV), as in mismatch sample 1 of CI.

With every step bound halved (`--at step_scale=0.5`: the 0.25 ns ceiling and each pacer
window's step), the typical deck and mismatch sample 2, the worst for mod_dc_mismatch, also
completed with no failed solve, in 609,441 and 614,471 iterations (4,394 and 4,441 CPU s, outside
CI, same counter). The DC figures at -0.4, 0 and +0.4 FS:

| Run | Full step bounds | Half step bounds | Mean over 25 window ends, full | Mean, half |
| --- | --- | --- | --- | --- |
| tt | +0.219, -0.006, -0.160 %FS | +0.244, +0.020, -0.128 %FS | +0.225, +0.002, -0.152 %FS | +0.213, +0.020, -0.136 %FS |
| mismatch sample 2 | +0.380, +0.064, -0.319 %FS | +0.345, +0.023, -0.303 %FS | +0.373, +0.032, -0.310 %FS | +0.363, +0.027, -0.310 %FS |

The row's figure moved by up to 0.041 %FS, more than the 0.02 %FS that the step check of design
review C8 asks. It is one triangle-weighted average over 128 clocks of one trajectory, and the
cancellation leaves part of stage one's first-order shaped error in the output, so the average
spreads by 0.011 to 0.019 %FS (standard deviation over windows ending 0 to 24 clocks earlier in
the same segment, read from each run's captured bits with the cancellation and the triangle of
`measure/bitstream.py`, outside CI). Any change of the
deck gives another trajectory, so two runs differ by about 0.02 %FS with no step error at all.
Averaged over the 25 window ends the figures moved by at most 0.019 %FS. The check at 0.02 %FS is
at the resolution of one run and holds only on the averaged figures.

- **Q1's decisions against x1 in mismatch sample 3 are its offset.** With the pacer every wrong
  decision of that sample sits at x1 = +10.5 to +11.1 mV with y1 = 0 (read from the run of the
  pacer without its supply-ramp window, before x2's unit changed; four again in the final run), an
  offset of about 11 mV, just outside the 10 mV that the q1_sign rows allow.

## Loop and synthesis

- **The FIR cancellation can't follow a leaky integrator.** With the OTAs' finite DC gain in the
  synthesis, N21 gained a tail of about -0.0012 per tap that never ends. The synthesis now takes
  infinite DC gain and finite unity-gain frequency, and the leak belongs to the model.
- **OTA2's bandwidth cost 15% of stage-two gain.** With 100 MHz of unity gain and the resistive load at
  stage two's virtual ground, the pulse area of DAC2 fell to 0.85 of design, like F6 of the review.
  The synthesis scales C2 by -15% and C1 by -6% so that code 8 stays mid-range at tt.
- **The test switch had no pin for the series NMOS gate.** The plan's port list (test vref vcm gp gn
  vdd vss) leaves the mode control of the real input resistors unnamed. The cell has a `run` output
  that drives the series NMOS of stage one.

- **Stage two overloaded near +0.95 FS before trim at ff_hot.** With both trim codes at 8, stage
  one's gain is about 14% high at ff_hot, so c (1 + u) is about 1.12 at +0.95 FS, and each 0
  decision of Q1 hands stage two more than DAC2 can take out in a clock. x2 then held all four
  elements for about seven clocks and reached 0.277 V per side, every 26 clocks (test-mode run at
  ff_hot with the pacer, stage one extracted, outside CI). x2's full-scale unit went from 0.125 to
  0.1 V per side (R12, Rcm and Rd2 by 1.25, the flash ladder's middle taps by 0.8), so the same
  overload stays within OTA2's swing: 0.226 V at ff_hot and 0.148 V at tt (`signoff sim ...
  test_mode`). A smaller c would end the overload, but the margin that the untrimmed corner needs
  costs about 2 dB of quantization noise. OTA2's loop rows stay met (worst 72.85 dB, 82.5 and 57.6
  degrees over the nine points of ota2_loop, against 72.85 dB, 84.1 and 57.7 degrees before), and the
  model gave 70.04, 70.40 and 64.50 dB at tt, ss_cold and ff_hot, against 69.99, 70.34 and 64.23 dB.

## Cancellation logic

- **A 14-bit output word was too narrow.** Arbitrary bitstreams drive H1 y1 + H2 y2 to 8.3 FS, which
  needs 5 integer bits, and rounding must stay well below the -80 dBFS idle floor, which needs about
  13 fraction bits. dout is therefore 18 bits (the plan's ports table gave 14).
- **Tap resolution.** We round the output to 2^-13 FS and quantise the taps to 2^-17 FS. On a
  -6 dBFS model stream at the design values the rounding adds -101 dBFS in band and the taps
  -124 dBFS, and the SNDR moved from 74.28 to 74.37 dB (model, `benches/logic` trial). With 2^-16
  taps the leak of stage one's error rose to -100 dBFS, so we kept one more bit.
- **Routing time.** Area mapping and one combined operand per tap brought the block from 1324 to
  829 cells, which took detailed routing from about 12 minutes to about 5 on one core. The flow
  gave 19.0 ns of setup slack (slow corner, reset recovery), 0.28 ns of hold slack (fast corner,
  inside the history registers) and no routing violation (`flow/run.sh` trial run, 8 minutes).
- **Clock-to-Q of the retimer is assumed.** The input delay is 10 ns plus 1 ns for the retiming
  latch, which is not measured on the transistors yet.

## Model

- **Icarus stopped with a segmentation fault** when an automatic task wrote its output argument
  straight into an element of a real array. The model reads each value into a scalar and copies it.
- **Index loops ran about 20 times slower than rows written out.** A 4 by 4 product over 65,536
  clocks took 4.3 s in loops and 0.18 s written out, so each state row is a macro, and a
  65,536-clock case takes 3 to 6 s.
- **At the design values** (model, `model/bench.py model/nominal.json`) the model gives 74.34 dB at
  -6 dBFS and -80.41 dBFS idle noise in test mode, 73.72 dB with both OTAs at 60 dB, and 76.4 to
  79.3 dB from -4 to 0 dBFS with x2 within 1.47 DAC2 steps. Without noise or jitter it gives 78.8 dB
  at 200 dB of gain and 78.3 dB at 70 dB, near the plan's 77.7 dB, which confirms the signs, alpha
  and the cancellation alignment. A stage-one gain that falls 1% at 0.25 V takes 74.34 dB to
  71.08 dB, so circuit distortion moves sndr_db.
- **The F5 worst case misses.** With 40 uV of noise, alpha at 0.32 and 60 dB of gain the model gives
  69.85 dB (71.59 dB at 70 dB). The cancellation filters are fixed for alpha = 0.25.
- **The burst figure is for integrators that never clip.** The parameter file has no OTA output
  swing, so x1 reaches 1.29 V and x2 17.3 V per side during a 1.2 FS burst in the model, and its
  130 clocks of recovery are not a circuit figure.
- **Trim range at fast passives is at risk.** Scaling the design values for fast passives at -40 C
  (R and C at 0.9, 170 ppm/K) the search chose code 15 for both stages, outside the 1 to 14 that F7
  asks for. This is a what-if on design values, not a corner run.

## Block runs for the model

The model takes its parameters from short ngspice runs that `model/blocks/extract.py` makes at
each corner, with stage one extracted and the other cells schematic (eleven at first, twelve since
DAC1's edge charge has a fixed-pattern run of its own). They took 300 to 390
CPU-seconds a corner in trial runs at tt, ss_cold and ff_hot; `stage1_loop` (alpha and the DAC1
edge charge, 121 to 141 s) and `flash` (80 to 121 s) are the largest.

| Figure (trial block runs) | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| R1, Rd1, Roff | 20.27, 19.26, 799.8 kOhm | 22.24, 21.12, 871.3 kOhm | 18.53, 17.60, 731.1 kOhm |
| C1 at codes 0, 8, 15 | 2.812, 3.842, 4.741 pF | 3.090, 4.220, 5.207 pF | 2.536, 3.464, 4.276 pF |
| OTA1 gain, loop crossing at code 8 | 74.02 dB, 43.3 MHz | 73.82 dB, 48.4 MHz | 72.24 dB, 39.4 MHz |
| alpha | 0.248 | 0.311 | 0.204 |
| jitter of the retimed edge (estimate) | 1.46 ps | 1.49 ps | 1.48 ps |
| flash thresholds | -204, -67, +69, +206 mV | -103, -28, +36, +101 mV | -313, -97, +98, +311 mV |

- **The flash thresholds followed the ladder's common mode.** With x2 ramped through stage two into
  the ladder about vdd/2, the thresholds were about 40% narrower than their taps at ss_cold and 40
  to 50% wider at ff_hot, where the outer ones sit at 1.24 DAC2 units, because the reference pair
  sits at vdd/2 and the signal pair at 0.6 V. A single comparator with ideal references gave 0.110 V
  with the references centred at vdd/2 and 0.204 V centred at vref, at ss_cold. The quantizer bench
  centres its references on vref, so it cannot see this. The ladder is now centred on vref (see
  Quantizer and retiming).
- **OTA1's input capacitance is close to C1.** The virtual ground holds about 3.7 pF, so the loop
  crossing is near half the amplifier's own unity gain, and it moves from 38.7 to 52.4 MHz between
  codes 0 and 15. The model takes the crossing at code 8 for its bandwidth, and leaves out of the
  edge-charge table the charge that this capacitance holds between DAC1 levels, which the
  bandwidth already carries.
- **DAC1 moved later on a fall than on a rise.** With one rail from Q1 through the retimer, falling
  data reached the steering switches 92 ps later than rising data at tt (164 ps at ss_cold, 57 ps at
  ff_hot), which lengthens every +1 pulse by 1.5 to 3 fC. The dac_edge_skew row measured from the
  DAC's own data input (3 to 7 ps), so no row held this skew. DAC1 now takes both rails (see DAC).
- **Mismatch samples are drawn per run.** The kit draws each device's mismatch in netlist order, so
  each block run of one sample and the modulator run of that sample see different draws.
- **DAC1's edge charge costs about 7 dB.** With the block runs at tt the model gave 64.55 dB at
  -6 dBFS (`signoff sim ... model --corner tt`). The same parameter file with the edge charge set
  to zero gave 74.66 dB, and with only its mean (2 fC a transition) 67.76 dB, so the charge itself
  and its change with input level both count. It comes from the retiming path, where falling data
  reaches the steering switches 92 ps after rising data. An NRZ pulse that is longer for one sign
  adds an error at every transition, and the number of transitions follows the input, so the
  error is a distortion and not an offset. The path from Q1 through the retimer to the switches
  must be balanced, or the DAC pulse timed by one clock edge for both signs. DAC1 now takes both
  rails of the decision, so both pulse signs have the same length (see DAC).
- **The edge charge was not converged at trtol 7.** The stage-one loop run was repeated outside CI
  with the block runs' decks of the CI check of commit a57b329, at trtol 1 and at reltol 1e-4
  (ngspice by hand, extracted stage one). The common part at -0.4, 0 and +0.4 FS read:

  | Setting | tt | ss_cold | ff_hot |
  | --- | --- | --- | --- |
  | trtol 7 (CI) | -0.29, +0.42, +0.98 fC | -1.19, +0.27, +0.61 fC | -1.45, +0.56, +2.11 fC |
  | trtol 1 | -0.70, +0.28, +1.07 fC | -0.67, +0.16, +0.82 fC | -1.21, +0.51, +2.01 fC |
  | reltol 1e-4 | -0.69, +0.27, +1.09 fC | -0.72, +0.18, +0.82 fC | -1.20, +0.50, +2.02 fC |

  trtol 1 and reltol 1e-4 agree within 0.06 fC, where trtol 7 is off by as much as 0.52 fC, so the deck
  now runs at trtol 1 (about 1.6 times its time points). With the trtol 1 charges in the same
  parameter files the model (`model/bench.py`, outside CI) gave 69.80, 70.61 and 64.09 dB at
  -6 dBFS at tt, ss_cold and ff_hot (71.20, 62.65 and 62.76 dB in CI with trtol 7); with the edge
  charge at zero it gave 75.18 dB at ss_cold. What is left follows the input level, about 2 fC
  per FS at tt and ss_cold and 4 fC per FS at ff_hot.
- **The edge-charge estimate was weak.** Few transitions per level, quiet clocks that differ by
  bit and next decision, and at +-0.4 FS only one sign of quiet clock, so the kick taken off
  followed the level. The loop run now gives only alpha, and the charge comes from fixed decision
  patterns (see DAC1's edge charge).

## DAC1's edge charge

- **The loop run's edge charge was made by its own extraction** (design review C13). Its window
  ends inside Q1's kickback at the next sampling edge, and the one kick taken off came from whatever
  quiet clocks a level had, so the level's bit statistics became transition charge. The charge now
  comes from a fixed-pattern run (`model/blocks/dac1_pattern.sp`, driven by
  `model/blocks/extract.py`): the cycle -+++---+ holds every context of previous bit, bit and next
  decision once, with as many +1 as -1; it runs twice in each of six segments (-0.4, 0 and +0.4 FS,
  x1 near -0.1 and +0.1 V), with the input's DC current taken off at the virtual grounds and a
  current pulse in each segment's first clock that moves x1. Q1's reference pair is offset by
  0.75 V against the next bit, so Q1 decides the pattern whatever x1 is, with its inputs on x1 as in
  the loop. Each transition is compared with the quiet clocks of the same bit and next decision.
  The first clock after the pulse read up to 20 fC wrong (the level it starts from was still
  settling), so two clocks of each segment are left out. At ngspice's default trtol the charge
  spread from 0.35 to 1.47 fC over the segments at tt, against 1.04 to 1.22 fC at trtol 1, so the
  run keeps trtol 1 (9 CPU-minutes at tt). Alpha stays from the loop run, which now gives only
  alpha; the pattern run's own alpha agrees within 0.0001.
- **What the charge was** (design review C17). Every run below is the fixed-pattern deck at tt on
  the extracted stage one of this layout, by ngspice outside CI, with the charge common to both
  directions over the six segments (levels and x1 places):

  | Run | tt | ff_hot |
  | --- | --- | --- |
  | as drawn, Q1 a StrongARM on x1 | 1.04 to 1.22 fC | 1.97 to 2.39 fC |
  | schematic stage one | 0.75 to 0.89 fC | |
  | Q1's inputs through ideal unity buffers (no kickback on x1) | 0.12 to 0.21 fC | |
  | OTA1 bias 15 uA instead of 10 uA | -0.03 to 0.42 fC | 0.68 to 1.51 fC |
  | OTA1 bias 20 uA | -0.10 to 0.50 fC | 0.14 to 0.77 fC |
  | 5 kOhm and 0.5 pF in front of each Q1 input | 0.53 to 0.66 fC | |
  | 2 fF from each Q1 input to the opposite latch drain | 1.01 to 1.26 fC | |
  | 12.5 fF from clk_cmp to each side of x1 (cancels the kick's common mode) | 1.12 to 1.35 fC | |
  | preamplifier in front of the latch (taken back, see below) | 0.11 to 0.28 fC | 0.31 to 0.55 fC |

  Probes of every branch at the virtual grounds (study copy of the extracted netlist with a 0 V
  source per branch kind) put the part that reaches the virtual grounds in OTA1's input gates
  (-0.48 fC), Roff (-0.07 fC), the steering switches (+0.08 fC) and the input path (+0.03 fC), and
  the integrating capacitors' output plates carry about twice what their virtual-ground side
  carries. The common charge is the part of Q1's kickback that follows x1: Q1 draws about 15 fC of
  common mode from each side at every rising clock edge and returns it at the falling edge, and
  about 16 fC per volt of x1 of it is differential (Q1 alone on ideal sources, tt). Transitions
  happen at the ends of x1's swing, and OTA1's response to that kick depends on the bit it holds,
  so the kick does not cancel between a transition and its quiet clocks. Cancelling the kick's
  common mode or the drains' share through the gate-drain capacitance changed nothing, a faster
  OTA1 helped at the cost of power and made the charge follow x1, and an RC in front of Q1 halved
  it but delays what Q1 sees by 2.5 ns.
- **A preamplifier in front of Q1 cut the charge but was taken back** (attempt 5 on the common
  charge). An NMOS pair with a 13.5 kOhm tail and 10 kOhm loads (16 to 33 uA from ss_cold to
  ff_hot, gain 2.25 to 2.41, output pole near 0.4 ns) took the latch's kickback on its own outputs.
  The fixed-pattern run then read 0.11 to 0.28 fC at tt, -0.04 to 0.21 fC at ss_cold and 0.31 to
  0.55 fC at ff_hot, and the model bench (`signoff sim signoff/hebquill.toml model --corner
  tt,ss_cold,ff_hot`, outside CI) met model_sndr (74.55, 74.43, 72.63 dB), model_sndr_gain60 (73.47,
  72.28, 72.83 dB) and model_overload (worst 74.55, 74.43, 70.76 dB) at tt, ss_cold and ff_hot; the
  OTA1 loop, noise, quantizer, bias and DAC edge benches met every row at the three corners and
  temperatures. But the long runs became far dearer: under the probe's counter the modulator deck at
  tt took 27,027 Newton solves to 1.2 us, 10,828 of them from 1.1 to 1.2 us where the clock starts,
  against 6,938 and about 840 on the same deck without it, and in a CI check of that commit (bf923e2,
  stopped after 90 minutes) no long run had finished after 3,100 CPU-seconds, where a test-mode run
  had taken 2,340 to 2,440. The runs would have passed the benches' 110-minute guard and CI's limit,
  so Q1 is the StrongARM alone again, and model_sndr, model_sndr_gain60 and model_overload stay
  pending with this circuit's charge. Why the preamplifier multiplies the solves is not known yet;
  its resistive loads hold the latch's 0.4 V kick for 0.4 ns on 40 fF nodes that the step pacer's
  windows do not cover.
- **The committed circuit in CI** (CI check of commit 29f4522, Q1 the StrongARM alone): the
  fixed-pattern run read 1.17 to 1.36 fC at tt, 0.54 to 0.73 fC at ss_cold and 1.98 to 2.41 fC at
  ff_hot over the six segments (x1 from -0.155 to +0.118 V), spread 0.19, 0.19 and 0.44 fC, and
  moved by at most 0.045, 0.054 and 0.084 fC with the window start. The model gave model_sndr 69.78,
  73.48 and 64.24 dB, model_sndr_gain60 69.55, 71.84 and 64.52 dB and model_overload 61.91, 67.36
  and 57.22 dB (each at 0 dBFS) at tt, ss_cold and ff_hot; the three rows stay pending.
