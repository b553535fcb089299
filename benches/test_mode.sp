Hebquill test mode against 50 ohm sources held at +0.4 FS, then normal operation at +0.95 FS
.param tclk = 31.25n
.param enable = 32
.param settle = {enable + 8}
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
* ngspice reports only wall time, so the simulator's own CPU time is read from /proc
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); ticks = stat(pid)[11:13]; open('cpu.txt', 'w').write('%.1f' % (sum(map(int, ticks)) / os.sysconf('SC_CLK_TCK')))"
set wr_singlescale
wrdata capture.txt v(y1) v(y2_3) v(y2_2) v(y2_1) v(y2_0) i(vsupply) i(vref_source) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.endc
.end
