* Output compression and AM-PM at 42.5 GHz

.include circuits/txch.sp
.include benches/fixture.inc
.param st=0
.include build/rtl/phase_table.inc
.include benches/static_code.inc

* Source for the ac gain, and the drive in the transient
* The drive steps through eleven levels, in units of the drive that the ac
* gain of this corner puts at -3 dBm, 0.5 ns each with a 50 ps ramp. The first
* gives about -20 dBm out and the third is the rated drive. From 1.26 to 2.24
* times it, where the 1 dB point lies at every corner, the levels are 1 dB
* apart, and the last is 3.5 times the rated drive.
.param amp=0 fc=42.5e9
Venv env 0 pwl(0 0 0.05n 0.141 0.5n 0.141
+ 0.55n 0.5 1.0n 0.5
+ 1.05n 1.0 1.5n 1.0
+ 1.55n 1.26 2.0n 1.26
+ 2.05n 1.41 2.5n 1.41
+ 2.55n 1.58 3.0n 1.58
+ 3.05n 1.78 3.5n 1.78
+ 3.55n 2.0 4.0n 2.0
+ 4.05n 2.24 4.5n 2.24
+ 4.55n 2.82 5.0n 2.82
+ 5.05n 3.5 5.5n 3.5)
Vinp sp xp dc 0 ac 0.5
Vinn sn xn dc 0 ac 0.5 180
Bsp xp 0 v = 0.5*amp*v(env)*sin(2*pi*fc*time)
Bsn xn 0 v = -0.5*amp*v(env)*sin(2*pi*fc*time)
Rinp sp rf_in_p 50
Rinn sn rf_in_n 50
Rload rf_out 0 50

* Step cap 0.25 ps, about 94 points a period
* With gear and a 2 ps cap the gain ratio between levels was wrong by 0.4 dB
* and 8 deg, because the step, and with it the integration error, shrinks as
* the drive grows. At 0.25 ps the ratios agree with 0.125 ps and with trap at
* 0.5 ps within 0.01 dB and 0.1 deg.
.options method=gear
.control
ac lin 3 42e9 43e9
let drive = 0.2236/abs(v(rf_out)[1])
alterparam amp = $&drive
print drive
reset

save rf_out sp sn
tran 0.25p 5.5n 0 0.25p
let emf = v(sp)-v(sn)
wrdata compression.txt v(rf_out) emf
.endc
