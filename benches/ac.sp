* AC response of the 16 phase states

.include circuits/txch.sp
.include benches/fixture.inc
.param st=0
.include build/rtl/phase_table.inc
.include benches/static_code.inc

* 1 V differential source, 50 ohm a side
Vinp sp 0 dc 0 ac 0.5
Vinn sn 0 dc 0 ac 0.5 180
Rinp sp rf_in_p 50
Rinn sn rf_in_n 50
Rload rf_out 0 50

.control
set cols = ( )
save rf_out xdut.vb xdut.i_p xdut.q_p xdut.xcore.its xdut.xcore.itn xdut.xcore.qts xdut.xcore.qtn xdut.xlca.tail xdut.xdrv.tail
let k = 0
while k < 16
  alterparam st = $&k
  reset
  if k % 4 = 0
    op
    let vb_s$&k = v(xdut.vb)
    let base_i_s$&k = v(xdut.i_p)
    let base_q_s$&k = v(xdut.q_p)
    let tail_is_s$&k = v(xdut.xcore.its)
    let tail_in_s$&k = v(xdut.xcore.itn)
    let tail_qs_s$&k = v(xdut.xcore.qts)
    let tail_qn_s$&k = v(xdut.xcore.qtn)
    let tail_lca_s$&k = v(xdut.xlca.tail)
    let tail_drv_s$&k = v(xdut.xdrv.tail)
    print vb_s$&k base_i_s$&k base_q_s$&k tail_is_s$&k tail_in_s$&k tail_qs_s$&k tail_qn_s$&k tail_lca_s$&k tail_drv_s$&k
  end
  ac lin 21 40e9 45e9
  set cols = ( $cols {$curplot}.v(rf_out) )
  let k = k + 1
end
wrdata ac_states.txt $cols
.endc
