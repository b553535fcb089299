Hebquill test mode against 50 ohm sources held at +0.4 FS, then normal operation at +0.95 FS
.param tclk = 31.25n
.param settle = 64
.param segment = 160
.param t1 = {(settle - 0.5) * tclk}
.param t2 = {t1 + segment * tclk}
.param tstop = {t2 + segment * tclk + 0.5 * tclk}
.param edge = 1n
.param high = {vref/2 * 0.4}
.param top = {vref/2 * 0.95}
.include $ROOT/benches/include/hebquill_fixture.sp

* PINS AT +0.4 FS IN TEST MODE UNTIL T2, THEN +0.95 FS
* The segment after test mode also shows stage two near full scale, where x2 comes closest to the
* flash's outer thresholds.
vinp_source inp_source 0 pwl(0 {vref/2 + high} {t2} {vref/2 + high} {t2 + edge} {vref/2 + top})
vinn_source inn_source 0 pwl(0 {vref/2 - high} {t2} {vref/2 - high} {t2 + edge} {vref/2 - top})
vtest_source test_source 0 pwl(0 {vdd} {t2} {vdd} {t2 + edge} 0)

.control
run
rusage tranpoints traniter accept rejected > rusage.txt
set wr_singlescale
wrdata capture.txt v(y1) v(y2_3) v(y2_2) v(y2_1) v(y2_0) i(vsupply) i(vref_source) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
