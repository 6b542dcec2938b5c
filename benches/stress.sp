* HBT stress at the rated output of -3 dBm

.include circuits/txch.sp
.include benches/fixture.inc
.param st=0
.include build/rtl/phase_table.inc
.include benches/static_code.inc

* Source for the ac gain, and the drive in the transient
* The transient drive steps through 0.7, 1 and 1.4 times the level that the
* ac gain of this corner puts at -3 dBm, 1 ns each.
.param amp=0 fc=42.5e9
Venv env 0 pwl(0 0 0.2n 0.7 1.2n 0.7 1.3n 1 2.3n 1 2.4n 1.4 3.3n 1.4)
Vinp sp xp dc 0 ac 0.5
Vinn sn xn dc 0 ac 0.5 180
Bsp xp 0 v = 0.5*amp*v(env)*sin(2*pi*fc*time)
Bsn xn 0 v = -0.5*amp*v(env)*sin(2*pi*fc*time)
Rinp sp rf_in_p 50
Rinn sn rf_in_n 50
Rload rf_out 0 50

.options method=gear
.control
ac lin 3 42e9 43e9
let drive = 0.2236/abs(v(rf_out)[1])
alterparam amp = $&drive
print drive
reset

* Every node, for the post's largest Vce of every HBT at each level
set filetype=binary
tran 0.5p 3.3n 0 1p
write stress.raw
.endc
