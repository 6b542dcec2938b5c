* Channel at 42.5 GHz with the controller stepping the 16 codes

.include circuits/txch.sp
.include benches/fixture.inc
.include $ROOT/benches/phase_ctrl.inc

* Controller, clocked at 200 MHz with one code a clock
Xctrl clk rst_n test_mode code3 code2 code1 code0
+ i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0 i_neg q_neg route_i route_q phase_ctrl_sim
Vclk sclk 0 pulse(0 {vdd_dig} 2.5n 50p 50p 2.45n 5n)
Rclk sclk clk 50
Vrst srst 0 pwl(0 0 1n 0 1.05n {vdd_dig})
Rrst srst rst_n 50
Vtm stm 0 0
Rtm stm test_mode 50

* Code k is set at 5k ns and taken at the edge 2.5 ns later
Vc0 sc0 0 pulse(0 {vdd_dig} 5n 50p 50p 4.95n 10n)
Vc1 sc1 0 pulse(0 {vdd_dig} 10n 50p 50p 9.95n 20n)
Vc2 sc2 0 pulse(0 {vdd_dig} 20n 50p 50p 19.95n 40n)
Vc3 sc3 0 pulse(0 {vdd_dig} 40n 50p 50p 39.95n 80n)
Rc0 sc0 code0 50
Rc1 sc1 code1 50
Rc2 sc2 code2 50
Rc3 sc3 code3 50

* Carrier gated into the last 0.6 ns of each code, 50 mV differential
* The window opens 0.15 ns after the burst's rise, once the tanks have rung up,
* and closes 50 ps before the next edge: 0.3 ns, or 12.75 cycles, where a phase
* fit needs about ten. Each code has settled by then, 4.65 ns after its edge.
* Against a 0.8 ns burst the codes moved by at most 0.20 deg and their step
* errors by 0.33 deg, with a fifth fewer time points (tt and slow_cold).
.param fc=42.5e9
Vgate gate 0 pulse(0 1 6.9n 100p 100p 0.45n 5n)
Bsp sp 0 v = 0.025*sin(2*pi*fc*time)*v(gate)
Bsn sn 0 v = -0.025*sin(2*pi*fc*time)*v(gate)
Bref ref 0 v = sin(2*pi*fc*time)
Rinp sp rf_in_p 50
Rinn sn rf_in_n 50
Rload rf_out 0 50

* reltol 1e-3 moves the fitted phases by under 0.3 deg against 1e-4 and halves the run.
* KLU is not used: its operating point ran away at slow_cold.
.options method=gear reltol=1e-3

* Step cap 2 ps around each carrier burst, 6.89 to 7.6 ns plus 5 ns a code
* Without tmax, ngspice sets the cap at each resume: tstep (2 ps), or tstop/50
* under nostepsizelimit, where truncation error alone sets the step. Vgate's
* edge at 6.9 ns is a breakpoint, so the stop after 6.89 ns falls at it or before.
.control
save rf_out ref
set nostepsizelimit
stop when time > 6.89n
tran 2p 82.5n
let k = 0
while k < 16
  delete all
  unset nostepsizelimit
  if k < 15
    let t_off = 7.6e-9 + 5e-9*k
    stop when time > $&t_off
    resume
    delete all
    set nostepsizelimit
    let t_on = 11.89e-9 + 5e-9*k
    stop when time > $&t_on
  end
  resume
  let k = k + 1
end
wrdata main.txt v(rf_out) v(ref)
.endc
