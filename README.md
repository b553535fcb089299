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
| dac_switch | d a b outp outn vdd vss | one NRZ element's steering switches, break before make, resistors outside |
| strongarm | inp inn refp refn clk q qb vdd vss | StrongARM with signal and reference pairs, SR latch |
| retimer | clk clk_cmp d1 d2_3..d2_0 y1 y2_3..y2_0 vdd vss | clock buffer, RC delay line, five retiming latches |
| bias | ib1 ib2 vdd vss | beta multiplier with level-sensing start-up, 10 uA sinks |
| test_switch | test vref vcm ap an gp gn run vdd vss | vref/2 divider, the replica pair's gates, series NMOS control |
| stage1 | inp inn vref test d1 t3..t0 ib outp outn cfp cfn vdd vss | the drawn core: R1, Rd1 and the replica as strings of one rppd unit, series NMOS, test switch, Roff, DAC1, two trim arrays, OTA1 |
| stage2 | inp inn vref d2_3..d2_0 t3..t0 ib outp outn cfp cfn vdd vss | R12, Rcm, four DAC2 elements, two trim arrays, OTA2 |
| hebquill | vinp vinn vref clk test trim1_3..0 trim2_3..0 y1 y2_3..0 vdd vss | the analog top |

The stages bring their integrating capacitors' output plates out as cfp and cfn, which the top ties
to outp and outn, so that a loop bench can open each loop between the amplifier and its capacitors.

The loop values (R1 = 20 kOhm as 20 units of 1 kOhm, Rd1 = 19 units, Roff = 40 R1 at R1's width,
C1, R12, Rd2, C2) are written by the synthesis script into `circuits/loop_values.sp` and
`synth/loop_coefficients.json`, which the stages, the benches, the layout script and the
measurement code read.

## Layout

Stage one is drawn by `layout/stage1.py`, a KLayout script that places the kit's PCells and routes
them by hand (`make layout` writes `build/gds/stage1.gds`, which is not committed). R1, Rd1 and the
replica pair sit in one interdigitated row of 118 equal units with dummies at both ends, each trim
array is a common-centroid row with dummies, and OTA1's input and load pairs are in common centroid.
`signoff/stage1.toml` checks it with the kit's DRC deck and LVS, and holds DAC1's current ratio to
the input path on the extracted netlist. In `signoff/hebquill.toml` stage one is a listed cell with
its layout, so every bench that holds stage one simulates its extracted netlist (capacitance only).

![Stage one as drawn by layout/stage1.py](doc/stage1_layout.png)

## Results

Every figure below is from the schematic, with estimated wire loads and no drawn layout. All of them
were made by one `signoff run signoff/hebquill.toml` inside `.ci/run` on a clean clone of the
circuits and benches in this tree, at tt, ss_cold and ff_hot and, where a row asks, at -40, 27 and
105 C and in five mismatch samples. Worst is the worst value over those runs. The noise figure is
an estimate from .noise. A row marked not measured has its reason in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Status |
| --- | --- | --- | --- | --- | --- |
| OTA1 DC gain in its integrator loop | at least 60 | 71.572 | dB | ss_cold temp=105 | met on the schematic |
| OTA1 differential loop phase margin in its integrator loop | at least 55 | 71.539 | deg | ff_hot temp=105 | met on the schematic |
| OTA1 common-mode feedback loop phase margin | at least 55 | 61.005 | deg | ff_hot temp=-40 | met on the schematic |
| OTA2 DC gain in its integrator loop | at least 60 | 72.833 | dB | ss_cold temp=105 | met on the schematic |
| OTA2 differential loop phase margin in its integrator loop | at least 55 | 88.394 | deg | ff_hot temp=105 | met on the schematic |
| OTA2 common-mode feedback loop phase margin | at least 55 | 57.293 | deg | ff_hot temp=-40 | met on the schematic |
| stage-one input-referred noise, 100 Hz to 250 kHz, estimate from .noise | at most 40 | 30.672 | uV | ss_cold temp=105 | met on the schematic |
| stage-one input-referred noise, stretch, estimate from .noise | at most 25 | 30.672 | uV | ss_cold temp=105 | missed on the schematic (stretch) |
| comparator decision with 1 mV input, from the clock edge | at most 4 | 1.3315 | ns | ss_cold temp=-40 | met on the schematic |
| bias start-up after the supply ramp | at most 2 | 0.70065 | us | ss_cold temp=-40 | met on the schematic |
| modulator averaged DC error at -0.4, 0, +0.4 FS, typical corner, transistors | at most 1 | 0.3176 | %FS | tt | met on the schematic |
| modulator averaged DC error at -0.4, 0, +0.4 FS, before trim, transistors | at most 1 | 0.4415 | %FS | ss_cold | met on the schematic |
| modulator averaged DC error with device mismatch, typical corner, transistors | at most 1 |  | %FS |  | not measured |
| analog power from VDD and VREF while converting, transistors | at most 1.6 | 1.0026 | mW | tt | met on the schematic |
| model against transistors on the averaged DC output | at most 0.5 |  | %FS |  | not measured |
| SNDR, -6 dBFS at 60 kHz in 250 kHz, after trim, model | at least 70 |  | dB |  | not measured |
| SNDR stretch, model | at least 75 |  | dB |  | not measured (stretch) |
| in-band idle-channel noise in test mode, after trim, model | at most -76 |  | dBFS |  | not measured |
| cancellation logic, self-checking bench against the model | at most 0 |  |  |  | not measured |
| cancellation logic, outputs known after reset in Icarus | at most 0 |  |  |  | not measured |
| worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  | not measured |
| worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  | not measured |
| routing violations after detailed route | at most 0 |  |  |  | not measured |
| test mode reads zero with 50 ohm sources holding the pins at +0.4 FS, transistors | at least -0.1, at most 0.1 |  | %FS |  | not measured |
| +0.4 FS read within 1% FS from 32 clocks after test mode ends, transistors | at least -1, at most 1 |  | %FS |  | not measured |
| DAC1 steering gates never overlap, so the virtual grounds are never joined, both edges | at least 0 | 18.19 | ps | ff_hot temp=105 | met on the schematic |
| DAC1 current left on each side past a +FS input and the idle offset, operating point | at least 0 | 2.6161 | % | ss_cold | met on the schematic |
| DAC1 moves equally late on rising and falling data, so no pulse sign is lengthened | at least -10, at most 10 | 7.97 | ps | ss_cold temp=105 | met on the schematic |

The whole-modulator run at tt took 94,012 time points and 343,123 iterations (the budget is 150,000
time points) and about 30 minutes of one core. Its DC errors were -0.06, -0.11 and -0.32 %FS at
-0.4, 0 and +0.4 FS, and 0.44 %FS at worst at ss_cold. The CI run took 33 minutes on 8 cores. In
that run two of the five mismatch samples and all three test-mode runs stopped with ngspice's
"timestep too small", and `doc/design_notes.md` records what is known of those failures.

## Use

Two commands do all the set-up on a fresh machine with the tools below. Each installs its Python
packages into `build/venv` first.

    make modulator    # the whole modulator at tt: DC errors, power, time points
    make test         # unit tests, then signoff run on every configuration in signoff/

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/hebquill.toml` runs every bench at tt, ss_cold
and ff_hot (each at -40, 27 and 105 C where a row asks for it) and a five-sample mismatch run, and
judges each figure against the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which lists
each unmet row with its figure and each part not built yet.

| Path | Contents |
| --- | --- |
| `circuits/` | one subcircuit a file, and the generated loop values |
| `benches/` | ngspice decks, the modulator's post script and the shared bench fixture |
| `synth/` | continuous-time synthesis of the cascade and its generated coefficients |
| `measure/` | bitstream cancellation, triangular averaging, DC error and power |
| `signoff/` | the configuration, its copy of the locked limits and the pending list |
| `tests/` | unit tests, test cases and planted faults |
| `doc/` | design review table and design notes |
