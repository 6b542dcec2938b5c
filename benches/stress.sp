* HBT stress at the rated output of -3 dBm

.include circuits/txch.sp
.include benches/fixture.inc
.param st=0
.include build/rtl/phase_table.inc
.include benches/static_code.inc

* Source for the ac gain, and the drive in the transient
* The transient drive steps through 0.7, 1 and 1.4 times the level that the
* ac gain of this corner puts at -3 dBm, 1 ns each.
.param amp=0 fc=42.5e9
Venv env 0 pwl(0 0 0.2n 0.7 1.2n 0.7 1.3n 1 2.3n 1 2.4n 1.4 3.3n 1.4)
Vinp sp xp dc 0 ac 0.5
Vinn sn xn dc 0 ac 0.5 180
Bsp xp 0 v = 0.5*amp*v(env)*sin(2*pi*fc*time)
Bsn xn 0 v = -0.5*amp*v(env)*sin(2*pi*fc*time)
Rinp sp rf_in_p 50
Rinn sn rf_in_n 50
Rload rf_out 0 50

.options method=gear
.control
ac lin 3 42e9 43e9
let drive = 0.2236/abs(v(rf_out)[1])
alterparam amp = $&drive
set drive_text = "$&drive"
reset
save rf_out xdut.xlca.cs1 xdut.xlca.cs2 xdut.xdrv.cs1 xdut.xdrv.cs2 vdd xdut.la_n xdut.la_p xdut.ps_n xdut.ps_p xdut.xcbias.er xdut.xcore.ic1 xdut.xcore.ic2 xdut.xcore.in1 xdut.xcore.in2 xdut.xcore.itn xdut.xcore.its xdut.xcore.qc1 xdut.xcore.qc2 xdut.xcore.qn1 xdut.xcore.qn2 xdut.xcore.qtn xdut.xcore.qts xdut.xcbias.vrep xdut.xdrv.c1 xdut.xdrv.c2 xdut.xdrv.er xdut.xdrv.p1 xdut.xdrv.p2 xdut.xdrv.tail xdut.xdrv.vbr xdut.xlca.c1 xdut.xlca.c2 xdut.xlca.er xdut.xlca.tail xdut.xlca.vrep
tran 0.5p 3.3n 0 1p

* Largest Vce of each block
* lca
let vce_lca = v(xdut.xlca.c1) - v(xdut.xlca.tail)
let vce = v(xdut.xlca.c2) - v(xdut.xlca.tail)
let vce_lca = (vce_lca + vce + abs(vce_lca - vce))/2
let vce = v(xdut.la_p) - v(xdut.xlca.c1)
let vce_lca = (vce_lca + vce + abs(vce_lca - vce))/2
let vce = v(xdut.la_n) - v(xdut.xlca.c2)
let vce_lca = (vce_lca + vce + abs(vce_lca - vce))/2
let vce = v(xdut.xlca.vrep) - v(xdut.xlca.er)
let vce_lca = (vce_lca + vce + abs(vce_lca - vce))/2
let vce = v(xdut.xlca.cs1) - v(xdut.xlca.cs2)
let vce_lca = (vce_lca + vce + abs(vce_lca - vce))/2
let vce = v(xdut.xlca.cs2) - v(xdut.xlca.er)
let vce_lca = (vce_lca + vce + abs(vce_lca - vce))/2
* core
let vce_core = v(xdut.xcore.ic1) - v(xdut.xcore.its)
let vce = v(xdut.xcore.ic2) - v(xdut.xcore.its)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.ps_p) - v(xdut.xcore.ic1)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.ps_n) - v(xdut.xcore.ic1)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.ps_p) - v(xdut.xcore.ic2)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.ps_n) - v(xdut.xcore.ic2)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.xcore.in1) - v(xdut.xcore.itn)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.xcore.in2) - v(xdut.xcore.itn)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(vdd) - v(xdut.xcore.in1)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(vdd) - v(xdut.xcore.in2)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.xcore.qc1) - v(xdut.xcore.qts)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.xcore.qc2) - v(xdut.xcore.qts)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.ps_p) - v(xdut.xcore.qc1)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.ps_n) - v(xdut.xcore.qc1)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.ps_p) - v(xdut.xcore.qc2)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.ps_n) - v(xdut.xcore.qc2)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.xcore.qn1) - v(xdut.xcore.qtn)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.xcore.qn2) - v(xdut.xcore.qtn)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(vdd) - v(xdut.xcore.qn1)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(vdd) - v(xdut.xcore.qn2)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
let vce = v(xdut.xcbias.vrep) - v(xdut.xcbias.er)
let vce_core = (vce_core + vce + abs(vce_core - vce))/2
* drv
let vce_drv = v(xdut.xdrv.c1) - v(xdut.xdrv.tail)
let vce = v(xdut.xdrv.c2) - v(xdut.xdrv.tail)
let vce_drv = (vce_drv + vce + abs(vce_drv - vce))/2
let vce = v(xdut.xdrv.p1) - v(xdut.xdrv.c1)
let vce_drv = (vce_drv + vce + abs(vce_drv - vce))/2
let vce = v(xdut.xdrv.p2) - v(xdut.xdrv.c2)
let vce_drv = (vce_drv + vce + abs(vce_drv - vce))/2
let vce = v(xdut.xdrv.vbr) - v(xdut.xdrv.er)
let vce_drv = (vce_drv + vce + abs(vce_drv - vce))/2
let vce = v(xdut.xdrv.cs1) - v(xdut.xdrv.cs2)
let vce_drv = (vce_drv + vce + abs(vce_drv - vce))/2
let vce = v(xdut.xdrv.cs2) - v(xdut.xdrv.er)
let vce_drv = (vce_drv + vce + abs(vce_drv - vce))/2
let vce_all = (vce_lca + vce_core + abs(vce_lca - vce_core))/2
let vce_all = (vce_all + vce_drv + abs(vce_all - vce_drv))/2

* Output power and stress in the last half of each level
meas tran out_pp1 pp v(rf_out) from=0.7n to=1.2n
meas tran out_pp2 pp v(rf_out) from=1.8n to=2.3n
meas tran out_pp3 pp v(rf_out) from=2.8n to=3.3n
meas tran vce_lev1 max vce_all from=0.7n to=1.2n
meas tran vce_lev2 max vce_all from=1.8n to=2.3n
meas tran vce_lev3 max vce_all from=2.8n to=3.3n
meas tran vce_lca_max max vce_lca from=0.2n to=3.3n
meas tran vce_core_max max vce_core from=0.2n to=3.3n
meas tran vce_drv_max max vce_drv from=0.2n to=3.3n
let pout1 = 10*log10((out_pp1/2)^2/100/1e-3)
let pout2 = 10*log10((out_pp2/2)^2/100/1e-3)
let pout3 = 10*log10((out_pp3/2)^2/100/1e-3)
let drive = $drive_text
print drive pout1 pout2 pout3

* Stress at -3 dBm, interpolated between the levels around it
* Past the top level the top level's figure stands, which overstates it.
if pout2 >= -3
  let vce_max_v = vce_lev1 + (vce_lev2 - vce_lev1)*(-3 - pout1)/(pout2 - pout1)
else
  let vce_max_v = vce_lev2 + (vce_lev3 - vce_lev2)*(-3 - pout2)/(pout3 - pout2)
end
if pout1 > -3
  let vce_max_v = vce_lev1
end
if pout3 < -3
  let vce_max_v = vce_lev3
end
print vce_max_v
.endc
