# Hebquill

Hebquill is the sensor ADC channel of a microcontroller: a continuous-time 1-1 cascaded sigma-delta
modulator on IHP SG13G2 that samples at 32 MHz and converts a 250 kHz band (OSR 64), aiming at 70 dB
SNDR. Full scale is 0.6 V peak differential, equal to the 0.6 V reference, and the supply is 1.08 to
1.32 V from -40 to 105 C. A test pin replaces the input by a zero-input replica so that a production
tester can read idle-channel noise from both raw bitstreams.

The cascade is synthesised directly in continuous time. Stage two integrates stage one's output x1
through a single resistor, with no extra paths from a discrete-time translation, and the cancellation
filters come from the cascade equations with that inter-stage path, the NRZ DAC pulse delayed by the
retiming edge and the OTAs' finite bandwidth included (`synth/synthesize.py`).

```
 vinp/vinn --R1--[series NMOS]--+-----------+                  +--R12--+-----------+
  (CM 0.3 V)                    | OTA1, C1  |--- x1 ---+-------+       | OTA2, C2  |--- x2 --+
 vcm --R1 replica--[test gate]--+ (trim1)   |          |  Rcm to vss --+ (trim2)   |         |
 Roff idle offset --------------+           |          v               |           |         v
 DAC1, one element -------------+                 Q1, StrongARM    DAC2, four elements   Q2, four StrongARMs
        ^                                              |                   ^                  |
        +------------- y1 <-- retimed ~T/4 after the sampling edge <-------+------- y2[3:0] <-+
 y1, y2[3:0] --> cancellation: (H1 y1 + H2 y2 - offset) / input gain --> output
```

## Circuits

Every block is a hand-written SPICE subcircuit in `circuits/`, on sg13_lv devices, rppd resistors and
cap_cmim capacitors, with the reason for each size beside the device and estimated wire loads on its
nets.

| Cell | Ports | Function |
| --- | --- | --- |
| ota | inp inn outp outn vocm ibias vdd vss | two-stage Miller OTA, PMOS input, continuous-time CMFB |
| cap_trim | top bot t3 t2 t1 t0 vdd vss | C_mid (0.745 + 0.034 code), series switch at the virtual ground, shunt when off |
| dac_switch | d dn a b outp outn vdd vss | one NRZ element's steering switches, break before make from a complementary pair of inputs, resistors outside |
| strongarm | inp inn refp refn clk q qb vdd vss | StrongARM with signal and reference pairs, SR latch |
| retimer | clk clk_cmp d1 d1b d2_3..d2_0 y1 y1r y1rb y2_3..y2_0 vdd vss | clock buffer, RC delay line, six retiming latches (Q1's decision and its complement for DAC1), the y1 pin's buffer |
| bias | ib1 ib2 vdd vss | beta multiplier with level-sensing start-up, 10 uA sinks |
| test_switch | test vref vcm ap an gp gn run vdd vss | vref/2 divider, the replica pair's gates, series NMOS control |
| stage1 | inp inn vref test d1 d1b t3..t0 ib outp outn cfp cfn vdd vss | the drawn core: R1, Rd1 and the replica as strings of one rppd unit, series NMOS, test switch, Roff, DAC1, two trim arrays, OTA1 |
| stage2 | inp inn vref d2_3..d2_0 t3..t0 ib outp outn cfp cfn vdd vss | R12, Rcm, four DAC2 elements with their input pairs, two trim arrays, OTA2 |
| hebquill | vinp vinn vref clk test trim1_3..0 trim2_3..0 y1 y2_3..0 vdd vss | the analog top |

The stages bring their integrating capacitors' output plates out as cfp and cfn, which the top ties
to outp and outn, so that a loop bench can open each loop between the amplifier and its capacitors.

The loop values (R1 = 20 kOhm as 20 units of 1 kOhm, Rd1 = 19 units, Roff = 40 R1 at R1's width,
C1, R12, Rd2, C2) are written by the synthesis script into `circuits/loop_values.sp` and
`synth/loop_coefficients.json`, which the stages, the benches, the layout script and the
measurement code read.

## Cancellation logic

`rtl/hebquill_dsp.sv` samples y1 and y2 on the rising clock edge and computes H1 y1 + H2 y2 less
the idle offset, divided by the input gain, with taps quantised to 2^-17 FS by
`rtl/generate_taps.py` (which writes `rtl/hebquill_dsp_taps.svh`). The output word dout[17:0] has
5 integer and 13 fraction bits, because arbitrary bitstreams can drive the sum to 8.3 FS and the
rounding must stay well below the idle noise floor. In test mode both raw bitstreams come out,
registered, and they are held at 0 otherwise.

| Port | Direction | Function |
| --- | --- | --- |
| clk, rst_n | in | 32 MHz clock, active-low asynchronous reset |
| test | in | test mode, raw streams out |
| y1, y2[3:0] | in | stage-one bit and stage-two thermometer code from the retimer |
| dout[17:0] | out | cancelled output, two's complement, 2^-13 FS, one clock after sampling |
| y1_raw, y2_raw[3:0] | out | raw streams in test mode |

`make logic` runs it in Icarus on the real-number model's bits and on a seeded stream, word for word
against `measure/fixed_point.py`, and runs a reset test that fails on any unknown output.
`make flow` takes it through the kit's stock OpenROAD flow (`flow/run.sh`) at the slow and fast
corners with a 5% derate, with input delays of 10 ns plus clock-to-Q at most and 5.5 ns at least.

## Real-number model

`model/hebquill_model.sv` steps the synthesis half circuit exactly from one sampling edge to the
next in Icarus, with both DAC pulses switching alpha after the edge. It carries both OTAs' DC gain
and unity-gain frequency, the trim codes, the comparator offset and flash thresholds, the idle
offset, test mode, white stage-one noise, jitter of the retiming edge, DAC1's edge charge against
input level and previous bit, and stage one's integrator nonlinearity, all from one corner's
block-parameter file (`model/parameters.py` checks it). `model/bench.py FILE` runs the trim search
(`measure/trim.py`) and the model's cases: a -6 dBFS tone near 60 kHz, test mode with the pins at
+0.4 FS, the same tone with both OTAs at 60 dB, a sweep to 0 dBFS and a 1.2 FS burst. Each case is
at most 65,536 clocks. `model/nominal.json` holds the design values (generated by
`model/make_nominal.py`). In CI the model bench first makes twelve block runs at the corner
(`model/blocks/extract.py`: resistances, both capacitor arrays, both OTA loops, noise, the retimed
edge's delay and jitter, the comparator thresholds, DAC1's edge timing in stage one's own loop,
DAC1's edge charge on fixed decision patterns and the integrator's nonlinearity) and writes that
corner's file, then runs the trim search and the cases. The fixed-pattern run holds every context of
previous bit, bit and next decision at three input levels and two places of x1, with Q1 forced to
the pattern through its reference pair; each transition is compared with the quiet clocks of the
same bit and next decision, and the bench prints the charge per segment, its spread and its move
when the window starts 2 ns earlier or later (`pattern_*` lines of the model bench's log).

## Layout

Stage one is drawn by `layout/stage1.py`, a KLayout script that places the kit's PCells and routes
them by hand (`make layout` writes `build/gds/stage1.gds`, which is not committed). R1, Rd1 and the
replica pair sit in one interdigitated row of 118 equal units with dummies at both ends, each trim
array is a common-centroid row with dummies, and OTA1's input and load pairs are in common centroid.
`signoff/stage1.toml` checks it with the kit's DRC deck and LVS, and holds DAC1's current ratio to
the input path on the extracted netlist. In `signoff/hebquill.toml` stage one is a listed cell with
its layout, so every bench that holds stage one simulates its extracted netlist (capacitance only).

![Stage one as drawn by layout/stage1.py](doc/stage1_layout.png)

## Long runs

The modulator and test-mode benches (`benches/modulator.sp`, `benches/test_mode.sp`, on a shared
fixture) ramp the supply in 200 ns and hold the clock low for 32 periods, until the bias is up at
every corner, as the microcontroller enables the converter after power-good. ngspice integrates with
Gear's method in steps of up to 0.5 ns, and a step pacer (`benches/include/step_pacer.sp`) holds the
step near 11 ps while a comparator latch regenerates, near 45 ps while the retiming edge reaches the
DACs and while the supply ramps, and near 90 ps as the retiming receiver approaches its trip point.
Without it, a Newton solve that stepped across a regenerating latch diverged and stopped the run.
Each run prints its time points, Newton iterations and the simulator's CPU seconds: in the CI
check of commit 59430fd a modulator run took 464,552 to 488,145 iterations and 3,300 to 3,465 CPU
seconds, a test-mode run 309,315 to 325,529 iterations and 2,338 to 2,443 CPU seconds, and no run
stopped (schematic with stage one extracted).

## Results

The table below and `doc/datasheet.md` are written by `make datasheet` from the sign-off output of
one `.ci/run` on a clean clone of commit 5654ee5 (`build/signoff/hebquill`), with no long run
stopped. That run ended with SIGNOFF FAIL for hebquill, because the pending list still held
flash_decisions, which it met at every corner; every other row that failed was listed. CI
therefore stopped before stage one's sign-off and before printing its time. Later commits change
only the documents and the pending list. The datasheet prints every
row at each corner with its margin and the run that made it, and each figure names its netlist:
model, schematic, or stage one extracted. The noise figures are estimates from .noise. Rows not met
stand in `signoff/pending` with their reasons.

<!-- results: doc/make_datasheet.py -->
| Row | Limit | Worst | Where | Status | Netlist |
| --- | --- | --- | --- | --- | --- |
| OTA1 DC gain in its integrator loop | at least 60 dB | 72.214 dB | ss_cold, 105 C | met | stage1 extracted, rest schematic |
| OTA1 differential loop phase margin in its integrator loop | at least 55 deg | 66.264 deg | ff_hot, 105 C | met | stage1 extracted, rest schematic |
| OTA1 common-mode feedback loop phase margin | at least 55 deg | 60.356 deg | ff_hot, -40 C | met | stage1 extracted, rest schematic |
| OTA2 DC gain in its integrator loop | at least 60 dB | 72.848 dB | ss_cold, 105 C | met | schematic |
| OTA2 differential loop phase margin in its integrator loop | at least 55 deg | 82.54 deg | ff_hot, 105 C | met | schematic |
| OTA2 common-mode feedback loop phase margin | at least 55 deg | 57.591 deg | ff_hot, -40 C | met | schematic |
| stage-one input-referred noise, 100 Hz to 250 kHz, estimate from .noise | at most 40 uV | 30.402 uV | ss_cold, 105 C | met | stage1 extracted, rest schematic |
| stage-one input-referred noise, stretch, estimate from .noise | at most 25 uV | 30.402 uV | ss_cold, 105 C | missed, stretch goal | stage1 extracted, rest schematic |
| comparator decision with 1 mV input, from the clock edge | at most 4 ns | 1.3452 ns | ss_cold, -40 C | met | schematic |
| bias start-up after the supply ramp | at most 2 us | 0.70065 us | ss_cold, -40 C | met | schematic |
| modulator averaged DC error at -0.4, 0, +0.4 FS, typical corner, transistors | at most 1 %FS | 0.1426 %FS | tt, 27 C | met | stage1 extracted, rest schematic |
| modulator averaged DC error at -0.4, 0, +0.4 FS, before trim, transistors | at most 1 %FS | 0.2024 %FS | ff_hot, 105 C | met | stage1 extracted, rest schematic |
| modulator averaged DC error with device mismatch, typical corner, transistors | at most 1 %FS | 0.3796 %FS | tt, sample 4 | met | stage1 extracted, rest schematic |
| analog power from VDD and VREF while converting, transistors | at most 1.6 mW | 1.005 mW | tt, 27 C | met | stage1 extracted, rest schematic |
| model against transistors on the averaged DC output | at most 0.5 %FS | | | not measured | |
| SNDR, -6 dBFS at 60 kHz in 250 kHz, after trim, model | at least 70 dB | 64.43 dB | ff_hot, 105 C | missed | model |
| SNDR stretch, model | at least 75 dB | 64.43 dB | ff_hot, 105 C | missed, stretch goal | model |
| in-band idle-channel noise in test mode, after trim, model | at most -76 dBFS | -79.79 dBFS | tt, 27 C | met | model |
| cancellation logic, self-checking bench against the model | at most 0 | 0 | tt, no corner | met | RTL in Icarus |
| cancellation logic, outputs known after reset in Icarus | at most 0 | 0 | tt, no corner | met | RTL in Icarus |
| worst setup slack, slow and fast corners, 5% derate | at least 0 ns | 18.98 ns | tt, no corner | met | OpenROAD flow |
| worst hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.302 ns | tt, no corner | met | OpenROAD flow |
| routing violations after detailed route | at most 0 | 0 | tt, no corner | met | OpenROAD flow |
| test mode reads zero with 50 ohm sources holding the pins at +0.4 FS, transistors | -0.1 to 0.1 %FS | 0.0479 %FS | ss_cold, -40 C | met | stage1 extracted, rest schematic |
| +0.95 FS read within 1% FS from 32 clocks after test mode ends, transistors | -1 to 1 %FS | -0.2957 %FS | ss_cold, -40 C | met | stage1 extracted, rest schematic |
| x2 within its swing per side at +0.95 FS, transistors | at most 0.25 V | 0.234 V | ff_hot, 105 C | met | stage1 extracted, rest schematic |
| flash decisions against x2 beyond 10 mV from a threshold, test mode and +0.95 FS, transistors | at most 0 | 1 | ss_cold, -40 C | missed | stage1 extracted, rest schematic |
| Q1 decisions against the sign of x1 beyond 10 mV, test mode and +0.95 FS, transistors | at most 0 | 0 | tt, 27 C | met | stage1 extracted, rest schematic |
| retimed bits beyond the rails, test mode and +0.95 FS, transistors | at most 20 mV | 25.3 mV | ss_cold, -40 C | missed | stage1 extracted, rest schematic |
| Q1 decisions against the sign of x1 beyond 10 mV while converting, transistors | at most 0 | 0 | tt, 27 C | met | stage1 extracted, rest schematic |
| Q1 decisions against the sign of x1 beyond 10 mV, mismatch samples, transistors | at most 0 | 1 | tt, sample 3 | missed | stage1 extracted, rest schematic |
| flash decisions against x2 beyond 10 mV from a threshold while converting, transistors | at most 0 | 0 | tt, 27 C | met | stage1 extracted, rest schematic |
| retimed bits beyond the rails while converting, transistors | at most 20 mV | 25.4 mV | ss_cold, -40 C | missed | stage1 extracted, rest schematic |
| retimed bits beyond the rails while converting, mismatch samples, transistors | at most 20 mV | 20.62 mV | tt, sample 1 | missed | stage1 extracted, rest schematic |
| DAC1 steering gates never overlap, so the virtual grounds are never joined, both edges | at least 0 ps | 30.12 ps | ff_hot, 105 C | met | stage1 extracted, rest schematic |
| DAC1 current left on each side past a +FS input and the idle offset, operating point | at least 0 % | 2.7287 % | ss_cold, -40 C | met | stage1 extracted, rest schematic |
| DAC1 moves equally late on rising and falling data, so no pulse sign is lengthened | -10 to 10 ps | -5.41 ps | ss_cold, -40 C | met | stage1 extracted, rest schematic |
| retimed decisions against a 150 mV input right after a 0.5 mV decision, both signs, every comparator | at most 0 | 0 | tt, -40 C | met | schematic |
| stage-one trim code chosen by the search, one code to spare at each end, model | 1 to 14 | 2 | ss_cold, -40 C | met | model |
| stage-two trim code chosen by the search, one code to spare at each end, model | 1 to 14 | 13 | ff_hot, 105 C | met | model |
| SNDR, -6 dBFS at 60 kHz, both OTAs at 60 dB of gain, after trim, model | at least 70 dB | 65.03 dB | ff_hot, 105 C | missed | model |
| worst SNDR from -6 to 0 dBFS at 60 kHz, after trim, model | at least 70 dB | 57.28 dB | ff_hot, 105 C | missed | model |
| x2 peak per side from -6 to 0 dBFS, model | at most 0.25 V | 0.1641 V | ff_hot, 105 C | met | model |
| jitter of the retimed DAC edge, estimate from .noise on the delay line | at most 2e-12 s | 1.488e-12 s | ss_cold, -40 C | met | model |
<!-- end of results -->

## Use

Two commands do all the set-up on a fresh machine with the tools below. Each installs its Python
packages into `build/venv` first.

    make modulator    # the whole modulator at tt: DC errors, power, time points
    make test         # unit tests, then signoff run on every configuration in signoff/

`make layout` draws stage one, `make datasheet` writes the datasheet, its plots and the results
table from the last `make test`, `make crossed` runs the block benches at the crossed corners and
`make robustness` runs the modulator at ten more mismatch draws and with every step bound halved.
The last two run outside CI.

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/hebquill.toml` runs every bench at tt, ss_cold
and ff_hot (each at -40, 27 and 105 C where a row asks for it) and a five-sample mismatch run, and
judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists
each unmet row with its figure and each part not built yet.

| Path | Contents |
| --- | --- |
| `circuits/` | one subcircuit a file, and the generated loop values |
| `benches/` | ngspice decks, the modulator's post script, the shared bench fixture and the logic benches |
| `synth/` | continuous-time synthesis of the cascade and its generated coefficients |
| `measure/` | bitstream cancellation, fixed-point cancellation, triangular averaging, DC error, power, spectrum and trim search |
| `model/` | the real-number model, its driver, bench and parameter files |
| `rtl/` | the cancellation logic and its generated tap include |
| `flow/` | the stock OpenROAD flow script, constraints and timing for the logic |
| `layout/` | the KLayout script that draws stage one |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `tests/` | unit tests, test cases and planted faults |
| `doc/` | design review table and design notes |
