* Loop gain of the core's unit-gate reference loop

.include circuits/txch.sp
.include benches/fixture.inc
* Static code, state 0; no unit's code enters the loop
.param st=0
.include build/rtl/phase_table.inc
.include benches/static_code.inc
.include benches/rf_idle.inc

* Current injection into the half-unit's gate, off in the first run
Iinj 0 xdut.nfb_c dc 0 ac 0

* Two injections at the break Vnfb (nfb, follower side, to nfb_c, gate side),
* combined by measure.loop (Middlebrook). Voltage injection alone reads the
* loop gain back above unity a few GHz up, where the gate's impedance falls
* towards the follower's.
.control
save xdut.nfb xdut.nfb_c v.xdut.vnfb#branch
alter @v.xdut.vnfb[acmag] = 1
ac dec 20 10 100e9
set vplot = $curplot
alter @v.xdut.vnfb[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 10 100e9
wrdata refloop.txt {$vplot}.v(xdut.nfb) {$vplot}.v(xdut.nfb_c) v.xdut.vnfb#branch
.endc
