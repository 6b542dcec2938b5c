* Whole channel with one drawn block extracted

* Each block's configuration supplies its own block, drawn and extracted, and
* drops this deck's copy of it; the other blocks are included here as
* transistors, and the ac bench runs the 16 states.
.include circuits/bias.sp
.include circuits/vsps_bias.sp
.include circuits/lca.sp
.include circuits/qaf.sp
.include circuits/vsps_core.sp
.include circuits/driver.sp
.include benches/ac.sp
