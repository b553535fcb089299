* One NRZ feedback DAC element's steering switches, at the virtual grounds
.subckt dac_switch d a b outp outn vdd vss sw=8u
* d = 1 sends the source current at a into outn and draws the sink current at b out of outp.
* The source resistor runs from vref to a and the sink resistor from b to vss, outside the cell.

* STEERING SWITCHES AT 0.3 V
* Break before make: each pair opens before its partner closes, so outp and outn are never joined.
xsap a g0 outp vss sg13_lv_nmos w={sw} l=0.13u ng=4   ; Ron under 1% of R with vdd on the gate at ss cold
xsan a g1 outn vss sg13_lv_nmos w={sw} l=0.13u ng=4
xsbp b g1 outp vss sg13_lv_nmos w={sw} l=0.13u ng=4
xsbn b g0 outn vss sg13_lv_nmos w={sw} l=0.13u ng=4

* NON-OVERLAP GENERATOR
* Cross-coupled NOR pair, so a gate rises only after its partner has fallen below the NOR threshold.
* An inner inverter feeds both NOR inputs, the true one through a second inverter and the complement
* through an always-on transmission gate. The retimer's edge and the d1 wire reach the NORs only
* through the inner inverter, and a load added to both dt and db moves the two edges nearly alike.
* A later move on one edge lengthens every pulse of one sign, so both paths are drawn alike.
xinn nd d vss vss sg13_lv_nmos w=2u l=0.13u     ; inner inverter, drives both paths and the nd wire
xinp nd d vdd vdd sg13_lv_pmos w=4u l=0.13u
xdtn dt nd vss vss sg13_lv_nmos w=1u l=0.13u    ; true path
xdtp dt nd vdd vdd sg13_lv_pmos w=2.5u l=0.13u  ; wider than the transmission gate's PMOS, centres the extracted skew
xdbn nd vdd db vss sg13_lv_nmos w=1u l=0.13u    ; always on, complement path
xdbp nd vss db vdd sg13_lv_pmos w=2u l=0.13u

xg1na g1 db vss vss sg13_lv_nmos w=1u l=0.13u   ; NOR g1 = !(db | g0), drives two switch gates
xg1nb g1 g0 vss vss sg13_lv_nmos w=1u l=0.13u
xg1pa g1p db vdd vdd sg13_lv_pmos w=3u l=0.13u  ; series pair sized for a rise matching the fall
xg1pb g1 g0 g1p vdd sg13_lv_pmos w=3u l=0.13u
xg0na g0 dt vss vss sg13_lv_nmos w=1u l=0.13u   ; NOR g0 = !(dt | g1), mirror of g1
xg0nb g0 g1 vss vss sg13_lv_nmos w=1u l=0.13u
xg0pa g0p dt vdd vdd sg13_lv_pmos w=3u l=0.13u
xg0pb g0 g1 g0p vdd sg13_lv_pmos w=3u l=0.13u
.ends dac_switch
