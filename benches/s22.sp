* Output match of the 16 states, 40 to 45 GHz

.include circuits/txch.sp
.include benches/fixture.inc
.param st=0
.include build/rtl/phase_table.inc
.include benches/static_code.inc
.include benches/zport.inc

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
    ac lin 21 40e9 45e9
    set cols = ( $cols {$curplot}.v(rf_in_p) {$curplot}.v(rf_in_n) {$curplot}.v(rf_out) )
    let p = p + 1
  end
  set nm = z_state$&k
  wrdata $nm $cols
  let k = k + 1
end
.endc
