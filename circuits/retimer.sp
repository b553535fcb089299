* Comparator clock buffer, retiming delay line and output latches
.subckt retimer clk clk_cmp d1 d1b d2_3 d2_2 d2_1 d2_0 y1 y1r y1rb y2_3 y2_2 y2_1 y2_0 vdd vss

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
xout clk_late s4 vdd vss sg13g2_inv_2               ; twelve latch clock gates and their route

* RETIMING LATCHES
* Each comparator's SR latch holds its decision from about 1.3 ns after the clock edge until 0.4 ns
* after the next one, so a latch that is transparent while clk_late is high passes each decision
* exactly at the clk_late rising edge and holds it from the falling edge on. It costs a fifth of the
* kit flip-flop's devices, which keeps the whole modulator run within its time-point budget.
xlateb clk_lateb clk_late vss vss sg13_lv_nmos w=1u l=0.13u   ; six latches' keeper gates, 12 fF
xlatebp clk_lateb clk_late vdd vdd sg13_lv_pmos w=2u l=0.13u
xlat1 d1 y1r clk_late clk_lateb vdd vss retime_latch
xlat1b d1b y1rb clk_late clk_lateb vdd vss retime_latch   ; Q1's complement, the same latch for DAC1's second rail
xlat23 d2_3 y2_3 clk_late clk_lateb vdd vss retime_latch
xlat22 d2_2 y2_2 clk_late clk_lateb vdd vss retime_latch
xlat21 d2_1 y2_1 clk_late clk_lateb vdd vss retime_latch
xlat20 d2_0 y2_0 clk_late clk_lateb vdd vss retime_latch

* STAGE-ONE OUTPUT
* DAC1 takes both latch outputs, and the pin y1 has a buffer of its own on y1r, so the load that the
* cancellation logic puts on the pin does not reach DAC1's timing. An equal buffer on y1rb, its
* output left open, keeps the two rails' loads alike.
xpin1 y1 y1r vdd vss sg13g2_buf_1
xpin1b y1dummy y1rb vdd vss sg13g2_buf_1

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
xwlate clk_late vss cparasitic c=10f
xwlateb clk_lateb vss cparasitic c=10f
.ends retimer

* Static latch, transparent while clk is high
.subckt retime_latch d q clk clkb vdd vss
xinp1 ip d vdd vdd sg13_lv_pmos w=1u l=0.13u       ; clocked inverter, sized like a kit x1 input
xinp2 m clkb ip vdd sg13_lv_pmos w=1u l=0.13u
xinn2 m clk in vss sg13_lv_nmos w=0.5u l=0.13u
xinn1 in d vss vss sg13_lv_nmos w=0.5u l=0.13u
xoutn q m vss vss sg13_lv_nmos w=1u l=0.13u        ; drives DAC input gates and a pin or its buffer, 15 to 30 fF
xoutp q m vdd vdd sg13_lv_pmos w=2u l=0.13u
xkp1 kp q vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; weak keeper, holds m only while clk is low
xkp2 m clk kp vdd sg13_lv_pmos w=0.3u l=0.13u
xkn2 m clkb kn vss sg13_lv_nmos w=0.3u l=0.13u
xkn1 kn q vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends retime_latch
