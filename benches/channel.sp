* Whole channel with the drawn core extracted

* The drawn core and vsps_bias come from the configuration; the other blocks
* are included here as transistors, and the ac bench runs the 16 states.
.include circuits/bias.sp
.include circuits/lca.sp
.include circuits/qaf.sp
.include circuits/driver.sp
.include benches/ac.sp
