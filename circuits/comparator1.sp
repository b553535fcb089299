* Stage-one comparator Q1: a resistively loaded preamplifier in front of a StrongARM latch
.subckt comparator1 inp inn refp refn clk q qb vdd vss
* The latch's kickback at each clock edge reached x1 straight through its input pair's gate
* capacitance, and the part of it that depends on x1 entered the integrating capacitors as charge at
* DAC1's transitions. The preamplifier takes the kickback on its own outputs, so x1 sees it only
* through the preamplifier's gate-drain capacitance. refp and refn go to the latch's reference pair;
* the modulator ties both to vref, and a bench can force a decision through them.

* PREAMPLIFIER
* No clock and no bias line: the tail resistor sets about 20 uA from x1's 0.6 V common mode, a gain
* near 2.4 at every corner, and an output pole near 0.4 ns, a hundredth of a clock period.
xm1 outn inp cs vss sg13_lv_nmos w=16u l=0.5u ng=8   ; 8 um2 for about 1.5 mV of offset sigma from the pair
xm2 outp inn cs vss sg13_lv_nmos w=16u l=0.5u ng=8   ; matched to xm1
xrt cs vss vss rppd w=1u l=49u                       ; 13.5 kOhm, 16 to 33 uA from ss_cold to ff_hot
xrl1 vdd outn vss rppd w=1u l=36.4u                  ; 10 kOhm, output common mode 0.1 to 0.15 V below vdd
xrl2 vdd outp vss rppd w=1u l=36.4u                  ; matched to xrl1

* LATCH
* Its input pair sits near vdd - 0.1 V, where it conducts more than at 0.6 V and decides sooner;
* the latch's own offset is divided by the preamplifier's gain.
xlatch outp outn refp refn clk q qb vdd vss strongarm
.ends comparator1
