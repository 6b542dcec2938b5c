* Test-pin currents with the controller in test mode

.include circuits/txch.sp
.include benches/fixture.inc
.include $ROOT/benches/phase_ctrl.inc
.include benches/reset_code.inc
.include benches/rf_idle.inc

* Controller at the 40 MHz test clock; the clock stops after the edge at 825 ns
* 1 ns edges, high from 0.5 to 13 ns of each period. Vclkr draws the rising
* ramp, whose corners are breakpoints; Bclk draws the falling one, which the
* controller ignores, from the time alone, so it sets none (4 % fewer points).
Xctrl clk rst_n test_mode code3 code2 code1 code0
+ i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0 i_neg q_neg route_i route_q phase_ctrl_sim
Vclkr clkr 0 pwl(0 0 50n 0 51n 1 75n 0) r=50n
.func clkph(t) {t - 50n - 25n*floor((t - 50n)/25n)}
Bclk sclk 0 v = {vdd_dig}*(time > 50n && time < 840n ?
+ (clkph(time) < 1n ? v(clkr) : max(0, min(1, (13.5n - clkph(time))/1n))) : 0)
Rclk sclk clk 50
Vrst srst 0 pwl(0 0 10n 0 11n {vdd_dig})
Rrst srst rst_n 50

* test_mode high from 20 ns, dropped at 860 ns with the clock stopped
Vtm stm 0 pwl(0 0 20n 0 21n {vdd_dig} 860n {vdd_dig} 861n 0)
Rtm stm test_mode 50
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0

* ngspice cuts trtol to 1 once XSPICE devices are present; the pin is read at
* DC before each edge, and at 7 err_ratio moved by 0.0001 at tt (4 to 3 CPU minutes).
* It stays at 7: the steps of 1 to 4 ps some 1.5 ns after each edge follow the
* signal cell that turns on as its test switch opens, and at 20 or 40 the run
* stopped at slow_hot with the timestep too small on that turn-on.
* The configuration's reltol of 1e-4 stays: at 1e-3 the run halved at tt, but
* at slow_hot it stopped with the timestep too small at 76.6 ns.
.options method=gear xtrtol=7
.control
save vtp test xdut.xcore.its xdut.xcore.qts xdut.xcore.itn xdut.xcore.qtn
tran 0.2n 960n 0 2n
let itest = (v(vtp) - v(test))/10
wrdata testpin.txt itest
meas tran tail_is_after find v(xdut.xcore.its) at=958n
meas tran tail_qs_after find v(xdut.xcore.qts) at=958n
meas tran tail_in_after find v(xdut.xcore.itn) at=958n
meas tran tail_qn_after find v(xdut.xcore.qtn) at=958n
.endc
