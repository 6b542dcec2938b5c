* Model comparison, the whole channel in each state

.include CHANNEL
.include fixture.inc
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
save rf_out
let k = 0
while k < 16
  alterparam st = $&k
  reset
  ac lin 19 38e9 47e9
  set cols = ( $cols {$curplot}.v(rf_out) )
  let k = k + 1
end
wrdata channel.txt $cols
.endc
