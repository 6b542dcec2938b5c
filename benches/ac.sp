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
save xdut.i_n xdut.q_n xdut.xcore.ic1 xdut.xcore.ic2 xdut.xcore.qc1 xdut.xcore.qc2 xdut.xcore.in1 xdut.xcore.in2 xdut.xcore.qn1 xdut.xcore.qn2
save v.xdut.vgcore#branch v.xdut.vrsd#branch v.xdut.vrcd#branch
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
    * Largest Vbc of the core's bottom pairs, signal and null cells
    let vbc_i = max(v(xdut.i_p) - v(xdut.xcore.ic1), v(xdut.i_n) - v(xdut.xcore.ic2))
    let vbc_q = max(v(xdut.q_p) - v(xdut.xcore.qc1), v(xdut.q_n) - v(xdut.xcore.qc2))
    let vbc_in = max(v(xdut.i_p) - v(xdut.xcore.in1), v(xdut.i_n) - v(xdut.xcore.in2))
    let vbc_qn = max(v(xdut.q_p) - v(xdut.xcore.qn1), v(xdut.q_n) - v(xdut.xcore.qn2))
    let core_vbc_s$&k = max(max(vbc_i, vbc_q), max(vbc_in, vbc_qn))
    * Mission full scale, half of the 30 units: the core's ground less its two half-units
    let dac_full_scale_ma_s$&k = 1e3*(i(v.xdut.vgcore) - i(v.xdut.vrsd) - i(v.xdut.vrcd))/2
    print core_vbc_s$&k dac_full_scale_ma_s$&k
  end
  ac lin 21 40e9 45e9
  set cols = ( $cols {$curplot}.v(rf_out) )
  let k = k + 1
end
wrdata ac_states.txt $cols
.endc
