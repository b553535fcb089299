* Fully differential two-stage Miller OTA with continuous-time CMFB
.subckt ota inp inn outp outn vocm ibias vdd vss wi=192u wo=24u wl=104u cc=31.6u

* BIAS
* The bias block sinks the reference out of ibias, so the diode sets every PMOS source.
xmbp ibias ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2       ; 10 uA reference, unit for every PMOS source
xmbp1 vbc2 ibias vdd vdd sg13_lv_pmos w=8u l=1u ng=2       ; 10 uA into the cascode bias string
xrbc2 vbc2 vbc vss rppd w=1u l=46u                          ; 12 kOhm, lifts the output cascode gate so the input device keeps 0.2 V
xrbc vbc vbn vss rppd w=1u l=69u                            ; 18 kOhm, gives the first-stage load about 0.2 V of drain
xmbn vbn vbn vss vss sg13_lv_nmos w=12u l=4u ng=2           ; replica of the load at a quarter of its current

* INPUT STAGE
xmt tail ibias vdd vdd sg13_lv_pmos w=44u l=1u ng=11        ; 55 uA fixed tail, the CMFB adds about 25 uA
xm1 o1n inp tail vdd sg13_lv_pmos w={wi} l=1.2u ng=24       ; near weak inversion for gm, long for gain, area for offset and flicker
xm2 o1p inn tail vdd sg13_lv_pmos w={wi} l=1.2u ng=24
xm3c o1n vbc d3 vss sg13_lv_nmos w=32u l=0.5u ng=8          ; wide cascode, under 0.15 V of saturation voltage
xm4c o1p vbc d4 vss sg13_lv_nmos w=32u l=0.5u ng=8
xm3 d3 vbn vss vss sg13_lv_nmos w=48u l=4u ng=8             ; 40 uA load, long to keep its gm and flicker noise low
xm4 d4 vbn vss vss sg13_lv_nmos w=48u l=4u ng=8

* OUTPUT STAGE
* The short input device has a high threshold, which keeps the first-stage output above the cascode headroom at ff.
xm5 d5 o1n vss vss sg13_lv_nmos w={wo} l=0.15u ng=4         ; 120 uA, gm of about 1.9 mS against the load capacitance
xm6 d6 o1p vss vss sg13_lv_nmos w={wo} l=0.15u ng=4
xm5c outp vbc2 d5 vss sg13_lv_nmos w={2*wo} l=0.2u ng=8     ; cascode, output stays saturated down to 0.35 V
xm6c outn vbc2 d6 vss sg13_lv_nmos w={2*wo} l=0.2u ng=8
xm7 outp ibias vdd vdd sg13_lv_pmos w={wl} l=1u ng=26       ; 130 uA source, 0.2 V of headroom at 1.08 V and 0.85 V out
xm8 outn ibias vdd vdd sg13_lv_pmos w={wl} l=1u ng=26

* MILLER COMPENSATION
xrz1 o1n z1 vss rppd w=1u l=4.6u                            ; 1.2 kOhm nulling resistor, about twice 1/gm of the output device
xcc1 z1 outp cap_cmim w={cc} l={cc}                          ; 1.5 pF, sets the loop unity gain with trim code 0 loading
xrz2 o1p z2 vss rppd w=1u l=4.6u
xcc2 z2 outn cap_cmim w={cc} l={cc}

* CMFB
xrs1 outp cms vss rppd w=0.5u l=385u                        ; 200 kOhm sense, light against the 30 kOhm next-stage load
xrs2 outn cms vss rppd w=0.5u l=385u
* The top plates face cms, so the bottom plates' substrate capacitance loads the outputs instead.
xcs1 cms outp cap_cmim w=24u l=24u                          ; 870 fF, ten times the CMFB gate with its drawn wiring
xcs2 cms outn cap_cmim w=24u l=24u
* The series resistor is where the loop bench cuts the common-mode loop.
xrcm cms cmg vss rppd w=1u l=3.85u                          ; 1 kOhm, pole above 2 GHz
xmct ctail vbn vss vss sg13_lv_nmos w=24u l=4u ng=4         ; 20 uA, same density as the first-stage load
xmc1 cd1 cmg ctail vss sg13_lv_nmos w=16u l=1u ng=4         ; weak inversion, leaves 0.2 V for the tail at ss
xmc2 cd2 vocm ctail vss sg13_lv_nmos w=16u l=1u ng=4
xmcd1 cd1 cd1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2           ; low-impedance diode load, keeps the CMFB pole high
xmcd2 cd2 cd2 vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmcm tail cd1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4          ; twice the diode, range 0 to 40 uA around 20 uA
.ends ota
