Hebquill modulator on transistors, three DC inputs of 160 clocks after a supply ramp
.param tclk = 31.25n
.param enable = 32
.param settle = {enable + 8}
.param segment = 160
.param tsettle = {(settle - 0.5) * tclk}
.param t1 = {tsettle + segment * tclk}
.param t2 = {t1 + segment * tclk}
.param tstop = {t2 + segment * tclk + 0.5 * tclk}
.param edge = 1n
.param low = {vref/2 * 0.4}
.include $ROOT/benches/include/hebquill_fixture.sp

* -0.4 FS, ZERO, +0.4 FS
vinp_source inp_source 0 pwl(0 {vref/2 - low} {t1} {vref/2 - low} {t1 + edge} {vref/2}
+ {t2} {vref/2} {t2 + edge} {vref/2 + low})
vinn_source inn_source 0 pwl(0 {vref/2 + low} {t1} {vref/2 + low} {t1 + edge} {vref/2}
+ {t2} {vref/2} {t2 + edge} {vref/2 - low})
vtest_source test_source 0 0

.csparam tclk = {tclk}
.csparam tsettle = {tsettle}
.csparam tstop = {tstop}

.control
run
rusage tranpoints traniter accept rejected > rusage.txt
* ngspice reports only wall time, so the simulator's own CPU time is read from /proc
shell python3 -c "import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); pid = os.getppid(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); ticks = stat(pid)[11:13]; open('cpu.txt', 'w').write('%.1f' % (sum(map(int, ticks)) / os.sysconf('SC_CLK_TCK')))"
set wr_singlescale
wrdata capture.txt v(y1) v(y2_3) v(y2_2) v(y2_1) v(y2_0) i(vsupply) i(vref_source) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* STATE AFTER THE RAMP AND THE FIRST 8 CLOCKS
let x1_cm = (v(xdut.x1p) + v(xdut.x1n))/2
let x2_cm = (v(xdut.x2p) + v(xdut.x2n))/2
let x1_half = abs(v(xdut.x1p) - v(xdut.x1n))/2
let x2_half = abs(v(xdut.x2p) - v(xdut.x2n))/2
let ib1_vsg = v(vdd) - v(xdut.ib1)
let ib2_vsg = v(vdd) - v(xdut.ib2)
let window = tsettle - 8*tclk
meas tran x1_cm_v avg x1_cm from=$&window to=$&tsettle
meas tran x2_cm_v avg x2_cm from=$&window to=$&tsettle
meas tran ib1_vsg_v find ib1_vsg at=$&tsettle
meas tran ib2_vsg_v find ib2_vsg at=$&tsettle
meas tran x1_peak_v max x1_half from=$&tsettle to=$&tstop
meas tran x2_peak_v max x2_half from=$&tsettle to=$&tstop
print x1_cm_v x2_cm_v ib1_vsg_v ib2_vsg_v x1_peak_v x2_peak_v
.endc
.end
