* Comparator clock buffer, retiming delay line and output latches
.subckt retimer clk clk_cmp d1 d2_3 d2_2 d2_1 d2_0 y1 y2_3 y2_2 y2_1 y2_0 vdd vss

* CLOCK BUFFER
xcin clk_b clk vdd vss sg13g2_inv_1       ; small, beside the delay line driver on the bench clock
xccmp clk_cmp clk_b vdd vss sg13g2_inv_4  ; five tails, twenty precharge gates and route, about 45 fF

* DELAY LINE
* Two equal RC sections, the first ramping down and the second up, so a shift of the receivers'
* trip point lengthens one section and shortens the other. Strong drivers keep the spread of
* their own resistance out of the delay. The receivers use 0.5 um channels, whose lower
* thresholds leave both devices on near vdd/2 even at 1.08 V and -40 C, so the slow ramps
* switch them promptly.
xdrv1 s1 clk vdd vss sg13g2_inv_4                  ; under 1 kOhm beside the 14 kOhm section
xr1 s1 r1 vss rppd w=0.5u l=27u                     ; 14 kOhm with 300 fF, trimmed for 7.4 ns at tt
xc1 r1 vss cap_cmim w=14u l=14u                     ; 300 fF keeps kT/C noise near 120 uV for sub-ps jitter
xrcv1n s2 r1 vss vss sg13_lv_nmos w=1u l=0.5u       ; threshold near 0.35 V at ss cold
xrcv1p s2 r1 vdd vdd sg13_lv_pmos w=2u l=0.5u       ; twice the NMOS width for a trip point near vdd/2
xdrv2 s3 s2 vdd vss sg13g2_buf_4                    ; keeps the edge direction, as strong as xdrv1
xr2 s3 r2 vss rppd w=0.5u l=27u                     ; same as xr1
xc2 r2 vss cap_cmim w=14u l=14u                     ; same as xc1
xrcv2n s4 r2 vss vss sg13_lv_nmos w=1u l=0.5u       ; same as xrcv1n
xrcv2p s4 r2 vdd vdd sg13_lv_pmos w=2u l=0.5u       ; same as xrcv1p
xout clk_late s4 vdd vss sg13g2_inv_2               ; the clk_lateb inverter and the clk_n gate beside it

* RETIMING LATCHES
* Each comparator's SR latch holds its decision from about 1.3 ns after the clock edge until 0.4 ns
* after the next one, so a latch that is transparent while clk_late is high passes each decision
* exactly at the clk_late rising edge and holds it from the falling edge on. It costs a fifth of the
* kit flip-flop's devices, which keeps the whole modulator run within its time-point budget.
* A rising bit starts when the NMOS clock gate opens and a falling bit when the PMOS one does, so
* both clocks reach the latches one stage after clk_late: clk_lateb through an inverter and clk_n
* through an always-on transmission gate of the same delay. A bit that moved later on one edge
* would lengthen every DAC pulse of one sign, an error that follows the transition density.
xlateb clk_lateb clk_late vss vss sg13_lv_nmos w=1u l=0.13u   ; five latches' PMOS and keeper gates, about 25 fF
xlatebp clk_lateb clk_late vdd vdd sg13_lv_pmos w=2u l=0.13u
xlatn clk_late vdd clk_n vss sg13_lv_nmos w=3u l=0.13u        ; always on; three times the inverter's width,
xlatp clk_late vss clk_n vdd sg13_lv_pmos w=6u l=0.13u        ; since it passes the edge and does not restore it
xlat1 d1 y1 clk_n clk_lateb vdd vss retime_latch
xlat23 d2_3 y2_3 clk_n clk_lateb vdd vss retime_latch
xlat22 d2_2 y2_2 clk_n clk_lateb vdd vss retime_latch
xlat21 d2_1 y2_1 clk_n clk_lateb vdd vss retime_latch
xlat20 d2_0 y2_0 clk_n clk_lateb vdd vss retime_latch

* WIRE LOADS
* About 0.1 fF per um of route. clk_cmp runs 150 um along the five comparators.
xwcmp clk_cmp vss cparasitic c=15f
xwin clk_b vss cparasitic c=2f
xws1 s1 vss cparasitic c=1f
xws2 s2 vss cparasitic c=1f
xws3 s3 vss cparasitic c=1f
xws4 s4 vss cparasitic c=1f
xwr1 r1 vss cparasitic c=1f
xwr2 r2 vss cparasitic c=1f
xwlate clk_late vss cparasitic c=2f                  ; the inverter and gate sit beside xout
xwlateb clk_lateb vss cparasitic c=10f
xwn clk_n vss cparasitic c=10f                      ; clk_n and clk_lateb run to the five latches
.ends retimer

* Static latch, transparent while clk is high
* Sized so that q rises and falls alike after clk_late: within 6 ps at tt, ss_cold and ff_hot and 11 ps
* at sf and fs (quantizer bench, schematic), against 60 to 136 ps with a 1 um PMOS stack, a 1 um
* output NMOS and the NMOS clock gates on clk_late itself.
.subckt retime_latch d q clk clkb vdd vss
xinp1 ip d vdd vdd sg13_lv_pmos w=3u l=0.13u       ; series PMOS pair, six times the NMOS width, lifts m
xinp2 m clkb ip vdd sg13_lv_pmos w=3u l=0.13u      ; as fast as the NMOS pair pulls it down
xinn2 m clk in vss sg13_lv_nmos w=0.5u l=0.13u
xinn1 in d vss vss sg13_lv_nmos w=0.5u l=0.13u
xoutn q m vss vss sg13_lv_nmos w=1.7u l=0.13u      ; drives a DAC element and the pin, about 30 fF;
xoutp q m vdd vdd sg13_lv_pmos w=2u l=0.13u        ; the NMOS at 1.7 um matches q's fall to its rise
xkp1 kp q vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; weak keeper, holds m only while clk is low
xkp2 m clk kp vdd sg13_lv_pmos w=0.3u l=0.13u
xkn2 m clkb kn vss sg13_lv_nmos w=0.3u l=0.13u
xkn1 kn q vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends retime_latch
