* Hebquill analog top: two loop stages, five quantizers, retiming and bias
.subckt hebquill vinp vinn vref clk test trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0
+ y1 y2_3 y2_2 y2_1 y2_0 vdd vss

* BIAS
xbias ib1 ib2 vdd vss bias

* LOOP STAGES
xstage1 vinp vinn vref test y1r y1rb trim1_3 trim1_2 trim1_1 trim1_0 ib1 x1p x1n x1p x1n vdd vss stage1
xstage2 x1p x1n vref y2_3 y2_2 y2_1 y2_0 trim2_3 trim2_2 trim2_1 trim2_0 ib2 x2p x2n x2p x2n vdd vss stage2

* STAGE-ONE QUANTIZER
xq1 x1p x1n vref vref clk_cmp q1 q1b vdd vss strongarm

* STAGE-TWO FLASH REFERENCES
* Thresholds wanted at +-0.042 and +-0.125 of vdd differential. The ladder's middle is tied to vref,
* so the taps sit about x2's common mode, which stage two's CMFB holds at vref, and each StrongARM's
* reference pair has the signal pair's overdrive at every supply and temperature; a ladder centred
* on vdd/2 set thresholds 40% narrow at ss_cold and 40 to 50% wide at ff_hot. The taps lose about
* 100 mV of common mode to the comparators' own kickback while they decide, where x2 is held by
* stage two, so the reference pair counts for about 0.76 of its tap difference at tt. The taps are
* therefore 1.32 times the thresholds wanted: a flash block run put the decisions at 0.91 to 1.04 of
* them at tt, 0.84 to 0.98 at ss_cold and 0.96 to 1.12 at ff_hot. A threshold error only reshapes
* stage two's quantization error, which the cancellation removes. The halves divide vref and
* vdd - vref alike, so each pair of taps is a fixed fraction of vdd apart; they meet at vref with
* 4 to 6 uA each, about 1 uA net at the supply corners.
xl0 vss ref1 vss rppd w=1u l=390.2u   ; 100.3 kOhm, 0.835 of each half
xl1 ref1 ref2 vss rppd w=1u l=51.2u    ; 13.2 kOhm, 0.110 of each half, twice the middle pair
xl2 ref2 vref vss rppd w=1u l=25.6u    ; 6.64 kOhm to the middle at vref
xl5 vref ref3 vss rppd w=1u l=25.6u
xl3 ref3 ref4 vss rppd w=1u l=51.2u
xl4 ref4 vdd vss rppd w=1u l=390.2u   ; 240 kOhm in all
xcr1 ref1 vss cap_cmim w=10u l=10u    ; 0.15 pF per tap against comparator kickback
xcr2 ref2 vss cap_cmim w=10u l=10u
xcr3 ref3 vss cap_cmim w=10u l=10u
xcr4 ref4 vss cap_cmim w=10u l=10u

* STAGE-TWO QUANTIZER, THERMOMETER CODE
xq23 x2p x2n ref4 ref1 clk_cmp q23 q23b vdd vss strongarm
xq22 x2p x2n ref3 ref2 clk_cmp q22 q22b vdd vss strongarm
xq21 x2p x2n ref2 ref3 clk_cmp q21 q21b vdd vss strongarm
xq20 x2p x2n ref1 ref4 clk_cmp q20 q20b vdd vss strongarm

* RETIMING
xretime clk clk_cmp q1 q1b q23 q22 q21 q20 y1 y1r y1rb y2_3 y2_2 y2_1 y2_0 vdd vss retimer

* WIRE LOAD ESTIMATES
* About 0.1 fF per um, the clock and data run about 150 um between the quantizers, retimer and DACs.
xwclk clk_cmp vss cparasitic c=15f
xwy1 y1 vss cparasitic c=15f
xwy1r y1r vss cparasitic c=10f    ; retimer to DAC1, both rails alike
xwy1rb y1rb vss cparasitic c=10f
xwy23 y2_3 vss cparasitic c=10f
xwy22 y2_2 vss cparasitic c=10f
xwy21 y2_1 vss cparasitic c=10f
xwy20 y2_0 vss cparasitic c=10f
.ends hebquill
