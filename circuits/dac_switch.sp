* One NRZ feedback DAC element's steering switches, at the virtual grounds
.subckt dac_switch d dn a b outp outn vdd vss sw=8u wdt=1u
* d = 1 sends the source current at a into outn and draws the sink current at b out of outp.
* dn is d's complement, from a path drawn like d's. The source resistor runs from vref to a and the
* sink resistor from b to vss, outside the cell.

* STEERING SWITCHES AT 0.3 V
* Break before make: each pair opens before its partner closes, so outp and outn are never joined.
xsap a g0 outp vss sg13_lv_nmos w={sw} l=0.13u ng=4   ; Ron under 1% of R with vdd on the gate at ss cold
xsan a g1 outn vss sg13_lv_nmos w={sw} l=0.13u ng=4
xsbp b g1 outp vss sg13_lv_nmos w={sw} l=0.13u ng=4
xsbn b g0 outn vss sg13_lv_nmos w={sw} l=0.13u ng=4

* NON-OVERLAP GENERATOR
* Cross-coupled NOR pair, so a gate rises only after its partner has fallen below the NOR threshold.
* Each NOR input comes through an inverter of its own from one rail of the complementary pair, so a
* move to +1 and a move to -1 are mirror images of each other: whatever the rails' rise and fall
* times, the +1 and -1 pulses have the same length, and the charge that the switching leaves at the
* virtual grounds changes sign with the direction of the move, which the loop shapes out of band.
* wdt sets the dt inverter's NMOS width, so a drawn cell can match the two paths' wire loads; at
* its default the two inverters are alike.
xdtn dt dn vss vss sg13_lv_nmos w={wdt} l=0.13u   ; dt = d, from the complement rail
xdtp dt dn vdd vdd sg13_lv_pmos w={2*wdt} l=0.13u ; twice the NMOS width for a trip point near vdd/2
xdbn db d vss vss sg13_lv_nmos w=1u l=0.13u       ; db = !d, from the true rail
xdbp db d vdd vdd sg13_lv_pmos w=2u l=0.13u

xg1na g1 db vss vss sg13_lv_nmos w=1u l=0.13u   ; NOR g1 = !(db | g0), drives two switch gates
xg1nb g1 g0 vss vss sg13_lv_nmos w=1u l=0.13u
xg1pa g1p db vdd vdd sg13_lv_pmos w=3u l=0.13u  ; series pair sized for a rise matching the fall
xg1pb g1 g0 g1p vdd sg13_lv_pmos w=3u l=0.13u
xg0na g0 dt vss vss sg13_lv_nmos w=1u l=0.13u   ; NOR g0 = !(dt | g1), mirror of g1
xg0nb g0 g1 vss vss sg13_lv_nmos w=1u l=0.13u
xg0pa g0p dt vdd vdd sg13_lv_pmos w=3u l=0.13u
xg0pb g0 g1 g0p vdd sg13_lv_pmos w=3u l=0.13u
.ends dac_switch
