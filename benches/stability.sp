* Stability factor of the 16 states, 1 to 224 GHz

.include circuits/txch.sp
.include benches/fixture.inc
.param st=0
.include build/rtl/phase_table.inc
.include benches/static_code.inc
.include benches/zport.inc

* Common-mode kicks into the bases of every pair, for the transient
Ik1 0 xdut.xlca.bp dc 0 pulse(0 1m 0.1n 10p 10p 20p 10)
Ik2 0 xdut.xlca.bn dc 0 pulse(0 1m 0.1n 10p 10p 20p 10)
Ik3 0 xdut.i_p dc 0 pulse(0 1m 0.1n 10p 10p 20p 10)
Ik4 0 xdut.i_n dc 0 pulse(0 1m 0.1n 10p 10p 20p 10)
Ik5 0 xdut.q_p dc 0 pulse(0 1m 0.1n 10p 10p 20p 10)
Ik6 0 xdut.q_n dc 0 pulse(0 1m 0.1n 10p 10p 20p 10)
Ik7 0 xdut.xdrv.bp dc 0 pulse(0 1m 0.1n 10p 10p 20p 10)
Ik8 0 xdut.xdrv.bn dc 0 pulse(0 1m 0.1n 10p 10p 20p 10)

* 20 points a decade from 1 GHz on, so the locked row's 1 to 100 GHz points
* are unchanged; the sweep ends at the first of them past 200 GHz.
.control
save rf_in_p rf_in_n rf_out
let k = 0
while k < 16
  alterparam st = $&k
  reset
  set cols = ( )
  * One parse a state; the ports take turns through the sources' ac levels
  let p = 1
  while p < 4
    let on1 = p eq 1
    let on2 = p eq 2
    let on3 = p eq 3
    alter @iz1[acmag] = $&on1
    alter @iz2[acmag] = $&on2
    alter @iz3[acmag] = $&on3
    ac dec 20 1e9 223.8721139e9
    set cols = ( $cols {$curplot}.v(rf_in_p) {$curplot}.v(rf_in_n) {$curplot}.v(rf_out) )
    let p = p + 1
  end
  set nm = z_state$&k
  wrdata $nm $cols
  let k = k + 1
end

* Undriven transient after the kicks, state 0, out to the late window
alterparam st = 0
alterparam port = 0
reset
save xdut.xlca.bp xdut.xlca.bn xdut.i_p xdut.i_n xdut.q_p xdut.q_n xdut.xdrv.bp xdut.xdrv.bn
tran 2p 6.1n
let cm_lca = (v(xdut.xlca.bp) + v(xdut.xlca.bn))/2
let cm_core = (v(xdut.i_p) + v(xdut.i_n) + v(xdut.q_p) + v(xdut.q_n))/4
let cm_drv = (v(xdut.xdrv.bp) + v(xdut.xdrv.bn))/2
wrdata ring.txt cm_lca cm_core cm_drv
.endc
