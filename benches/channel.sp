* Whole channel with the drawn core extracted

* The drawn core comes from the configuration; vsps_bias and the other blocks
* are included here as transistors, and the ac bench runs the 16 states.
.include circuits/bias.sp
.include circuits/vsps_bias.sp
.include circuits/lca.sp
.include circuits/qaf.sp
.include circuits/driver.sp
.include benches/ac.sp
