* Model back end, one core input to the output at each weight

XDUT rf_in_p rf_in_n rf_out iref i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0
+ i_neg q_neg route_i route_q test vdd vdd_dig 0 qi_p qi_n qq_p qq_n ci_p ci_n cq_p cq_n vb txch_chain
.include nodeset.inc
* vb and the QAF's outputs, as this chain names them; the core's inputs follow
* vb through the sources below. vb settles at 1.25 to 1.43 V over the corners:
* at 1.345 V one op in each deck still falls back on gmin stepping at slow_cold
* (1.43 V), while 1.38 V failed at slow_hot, and 1.31 V or none at fast_hot.
.nodeset v(vb)=1.345 v(qi_p)=1.345 v(qi_n)=1.345 v(qq_p)=1.345 v(qq_n)=1.345

* I at weight w and Q at 15 - w, no inversion
.param wi=15 wq=0
.param tab_im={wi} tab_qm={wq} tab_in=0 tab_qn=0
.include static_code.inc

* Core inputs at the QAF's bias level, 1 V differential on the I path first
Eip eip 0 vb 0 1
Ein ein 0 vb 0 1
Eqp eqp 0 vb 0 1
Eqn eqn 0 vb 0 1
Vaip ci_p eip dc 0 ac 0.5
Vain ci_n ein dc 0 ac 0.5 180
Vaqp cq_p eqp dc 0 ac 0
Vaqn cq_n eqn dc 0 ac 0 180

* Source idle, output loaded
Rinp rf_in_p 0 50
Rinn rf_in_n 0 50
Rload rf_out 0 50

* Each weight pair gives g of I at w and of Q at 15 - w, then the test-pin
* current of each path with its route on. Each route is set through its
* parameter and a reset, so that the route latch's nodeset matches it; an
* operating point with the latch started in the other state failed gmin and
* source stepping. The bench runs the weights in two decks side by side.
.control
set colsi = ( )
set colsq = ( )
save rf_out vtp#branch
let w = WFIRST
while w < WSTOP
  let other = 15 - w
  alterparam wi = $&w
  alterparam wq = $&other
  reset
  alter @vaip[acmag] = 0.5
  alter @vain[acmag] = 0.5
  alter @vaqp[acmag] = 0
  alter @vaqn[acmag] = 0
  ac lin 19 38e9 47e9
  set colsi = ( $colsi {$curplot}.v(rf_out) )
  alter @vaip[acmag] = 0
  alter @vain[acmag] = 0
  alter @vaqp[acmag] = 0.5
  alter @vaqn[acmag] = 0.5
  ac lin 19 38e9 47e9
  set colsq = ( {$curplot}.v(rf_out) $colsq )
  alterparam tab_ri = 1
  reset
  op
  let pin_ua = -i(vtp) * 1e6
  echo pin_current 0 $&w $&pin_ua
  alterparam tab_ri = 0
  alterparam tab_rq = 1
  reset
  op
  let pin_ua = -i(vtp) * 1e6
  echo pin_current 1 $&other $&pin_ua
  alterparam tab_rq = 0
  let w = w + 1
end
wrdata BACK_TXT $colsi $colsq
.endc
