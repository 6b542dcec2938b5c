* Model front end, source to each core input in each state

XDUT rf_in_p rf_in_n rf_out iref i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0
+ i_neg q_neg route_i route_q test vdd vdd_dig 0 ci_p ci_n cq_p cq_n ci_p ci_n cq_p cq_n vb txch_chain
.include nodeset.inc
* Core bases, as this chain names them
.nodeset v(ci_p)=1.345 v(ci_n)=1.345 v(cq_p)=1.345 v(cq_n)=1.345 v(vb)=1.345
.param st=0
.include TABLE_INC
.include static_code.inc

* 1 V differential source, 50 ohm a side
Vinp sp 0 dc 0 ac 0.5
Vinn sn 0 dc 0 ac 0.5 180
Rinp sp rf_in_p 50
Rinn sn rf_in_n 50
Rload rf_out 0 50

.control
set cols = ( )
save ci_p ci_n cq_p cq_n
let k = 0
while k < 16
  alterparam st = $&k
  reset
  ac lin 19 38e9 47e9
  let ti = v(ci_p) - v(ci_n)
  let tq = v(cq_p) - v(cq_n)
  set cols = ( $cols {$curplot}.ti {$curplot}.tq )
  let k = k + 1
end
wrdata front.txt $cols
.endc
