# Hebquill datasheet

Hebquill is a sensor ADC channel for IHP SG13G2: a continuous-time 1-1 cascaded sigma-delta
modulator that samples at 32 MHz and converts a 250 kHz band (OSR 64). The analog top, hebquill,
holds both loop stages, the five StrongARM quantizers, the retimer and the bias, and delivers the
stage-one bit y1 and the stage-two thermometer code y2. The cancellation logic, hebquill_dsp,
combines them into one output word a clock. Full scale is 0.6 V peak differential, equal to the
reference, and 0 dBFS is a sine of that amplitude.

Stage one is a first-order loop with a 1-bit quantizer and a 1-bit NRZ DAC. Stage two integrates
stage one's output x1 through a single resistor, and has a 5-level flash and a DAC of four
quarter-weight elements. The cancellation filters come from the cascade equations of the
continuous-time loop, so the quantization error of stage one cancels and stage two's error leaves
the output shaped by a second-order difference. A fixed offset of 2.5% FS is injected into stage
one to move its idle tones above 400 kHz, and the logic subtracts it again.

A test pin replaces the input by a zero-input replica at the virtual grounds and brings both raw
bitstreams out of the logic, so that a production tester can read the idle-channel noise.

The tables and curves come from one `.ci/run` on a clean clone of commit 5654ee5, with stage one
simulated from its extracted layout and the other blocks from their schematics. Rows not met
stand in the project's pending list with their reasons, and the table prints them beside their
limits.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
| --- | --- | --- | --- | --- |
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 105 | C |
| Clock clk, 50% duty | | 32 | | MHz |
| Reference vref | | 0.6 | | V |
| Full scale, differential peak | | 0.6 | | V |
| Input common mode | 0.25 | 0.3 | 0.35 | V |
| Signal band | | 250 | | kHz |
| Trim codes trim1, trim2 (8 before trim) | 0 | 8 | 15 | |

The clock and the reference come from outside the IP. Each trimmed capacitor is
C_mid (0.745 + 0.034 code), which covers -25.5% to +25.5% in steps of 3.4%, and codes 7 and 8
straddle the design value.

## Pins of hebquill

| Pin | Direction | Function |
| --- | --- | --- |
| vinp, vinn | in | differential input, common mode 0.3 V, through the input resistors R1 to stage one |
| vref | in | 0.6 V reference for both DACs, the OTA output common mode and the test-mode common mode |
| clk | in | sampling clock, both quantizers sample on its rising edge |
| test | in | high for test mode: the replica input pair takes the place of the pins |
| trim1_3 to trim1_0 | in | static code of stage one's integrating capacitors, trim1_3 most significant |
| trim2_3 to trim2_0 | in | static code of stage two's integrating capacitors, trim2_3 most significant |
| y1 | out | stage-one bit, retimed about a quarter period after the sampling edge |
| y2_3 to y2_0 | out | stage-two thermometer code, retimed with y1 |
| vdd, vss | supply | 1.2 V supply and ground |

## Pins of hebquill_dsp

| Pin | Direction | Function |
| --- | --- | --- |
| clk, rst_n | in | 32 MHz clock, active-low asynchronous reset |
| test | in | test mode, raw streams out |
| y1, y2[3:0] | in | stage-one bit and stage-two thermometer code from the retimer |
| dout[17:0] | out | cancelled output, two's complement, 2^-13 FS, one clock after sampling |
| y1_raw, y2_raw[3:0] | out | raw streams in test mode, held at 0 otherwise |
