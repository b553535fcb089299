* Test-mode input replacement: vref/2 common mode and the gates of the replica input resistors
.subckt test_switch test vref vcm ap an gp gn run vdd vss sw=8u
* run is high in normal operation and drives the series NMOS of the real input resistors.
* In test mode those open and the replica pair from vcm to ap and an takes their place, so the pins
* no longer matter. The replica resistors sit in the input resistor array, outside the cell.

* COMMON-MODE DIVIDER
xrdh vref vcm vss rppd w=1u l=385u   ; 100 kOhm, 3 uA from vref
xrdl vcm vss vss rppd w=1u l=385u    ; equal half, vcm = vref/2
xcvcm vcm vss cap_cmim w=20u l=20u   ; 0.6 pF, holds vcm through test-mode edges

* REPLICA GATES AT THE VIRTUAL GROUNDS
xtgpn ap tst gp vss sg13_lv_nmos w={sw} l=0.13u ng=4   ; same as the series NMOS, so the replica matches
xtgpp ap run gp vdd sg13_lv_pmos w=2u l=0.13u          ; helps only at fast corners, 0.3 V is near its threshold
xtgnn an tst gn vss sg13_lv_nmos w={sw} l=0.13u ng=4
xtgnp an run gn vdd sg13_lv_pmos w=2u l=0.13u

* MODE BUFFERS
xbrn run test vss vss sg13_lv_nmos w=1u l=0.13u   ; drives the four series and replica NMOS gates
xbrp run test vdd vdd sg13_lv_pmos w=2u l=0.13u
xbtn tst run vss vss sg13_lv_nmos w=1u l=0.13u
xbtp tst run vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends test_switch
