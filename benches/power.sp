* Supply power of each code, settled in a transient

.include circuits/txch.sp
.include benches/fixture.inc
.include $ROOT/benches/phase_ctrl.inc
.include benches/reset_code.inc
.include benches/rf_idle.inc

* Controller at 50 MHz, one code a clock
Xctrl clk rst_n test_mode code3 code2 code1 code0
+ i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0 i_neg q_neg route_i route_q phase_ctrl_sim
Vclk sclk 0 pulse(0 {vdd_dig} 10n 100p 100p 9.9n 20n)
Rclk sclk clk 50
Vrst srst 0 pwl(0 0 1n 0 1.1n {vdd_dig})
Rrst srst rst_n 50
Vtm stm 0 0
Rtm stm test_mode 50

* Code k is set at 20k ns and taken at the edge 10 ns later
Vc0 sc0 0 pulse(0 {vdd_dig} 20n 100p 100p 19.9n 40n)
Vc1 sc1 0 pulse(0 {vdd_dig} 40n 100p 100p 39.9n 80n)
Vc2 sc2 0 pulse(0 {vdd_dig} 80n 100p 100p 79.9n 160n)
Vc3 sc3 0 pulse(0 {vdd_dig} 160n 100p 100p 159.9n 320n)
Rc0 sc0 code0 50
Rc1 sc1 code1 50
Rc2 sc2 code2 50
Rc3 sc3 code3 50

* XSPICE cuts trtol to 1; the power is an average over 4.5 ns of settled
* current, which moved by under 0.001 mW at tt with trtol 7 and reltol 1e-3,
* in a third of the time
.options method=gear xtrtol=7 reltol=1e-3
.control
save v(vsup) v(vdig) i(vsup) i(vdig) i(vtp)
tran 0.1n 330n 0 0.5n
let p_supply = -v(vsup)*i(vsup) - v(vdig)*i(vdig) - 1.2*i(vtp)
let power_mw = 0
let k = 0
while k < 16
  let t1 = 20n*k + 25n
  let t2 = 20n*k + 29.5n
  meas tran p_code avg p_supply from=$&t1 to=$&t2
  let p = p_code*1e3
  if p > power_mw
    let power_mw = p
  end
  let k = k + 1
end
print power_mw
.endc
