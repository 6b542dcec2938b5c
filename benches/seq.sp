* Power-up in both orders

* Order a brings vdd up with vdd_dig absent and vdd_dig 1 us later; order b
* the reverse. Every node is saved for the lv stress check of the post script.
.include circuits/txch.sp
.include benches/rf_idle.inc

* Ramped supplies through the package network
.param t_vdd=0.1u t_dig=1.1u tr=0.1u
Vsup vsup 0 pwl(0 0 {t_vdd} 0 {t_vdd+tr} {vdd})
Rsup vsup vsl 0.5
Lsup vsl vdd 0.5n
Vdig vdig 0 pwl(0 0 {t_dig} 0 {t_dig+tr} {vdd_dig})
Rdig vdig vdd_dig 1
Iref vsup iref pwl(0 0 {t_vdd} 0 {t_vdd+tr} 100u)
Riref vsup iref 10meg
Vtp vtp 0 1.2
Rtp vtp test 10

* Controller outputs on vdd_dig at state 0, I at full scale
Rim3 vdd_dig i_mag3 200
Rim2 vdd_dig i_mag2 200
Rim1 vdd_dig i_mag1 200
Rim0 vdd_dig i_mag0 200
Rqm3 0 q_mag3 200
Rqm2 0 q_mag2 200
Rqm1 0 q_mag1 200
Rqm0 0 q_mag0 200
Rineg 0 i_neg 200
Rqneg 0 q_neg 200
Rrti 0 route_i 200
Rrtq 0 route_q 200

XDUT rf_in_p rf_in_n rf_out iref i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0
+ i_neg q_neg route_i route_q test vdd vdd_dig 0 txch

* reltol 1e-3: at tt lv_vmax_v moved from 1.2015 to 1.2007 V and the
* surge ratio stayed at 1.000, in three quarters of the time
.options method=gear reltol=1e-3
.control
set filetype=ascii

* Order a: vdd first
alterparam t_vdd = 0.1u
alterparam t_dig = 1.1u
reset
tran 2n 3.5u 0 5n
meas tran dac_peak_a max i(v.xdut.vgcore) from=1.1u to=3.5u
meas tran dac_end_a avg i(v.xdut.vgcore) from=3.4u to=3.5u
let ratio = dac_peak_a/dac_end_a
set ratio_a = "$&ratio"
let settled = dac_end_a*1e3
set settled_a = "$&settled"
write seq_a.raw

* Order b: vdd_dig first
alterparam t_vdd = 1.1u
alterparam t_dig = 0.1u
reset
tran 2n 3.5u 0 5n
meas tran dac_peak_b max i(v.xdut.vgcore) from=1.1u to=3.5u
meas tran dac_end_b avg i(v.xdut.vgcore) from=3.4u to=3.5u
let ratio_b = dac_peak_b/dac_end_b
write seq_b.raw

* Core ground current, DAC units and half-units, over its settled value
let dac_settled_ma = $settled_a
let ratio_a = $ratio_a
let dac_peak_ratio = max(ratio_a, ratio_b)
print dac_settled_ma dac_peak_ratio
.endc
