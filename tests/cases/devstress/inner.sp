* Subcircuits for the device-stress reader
.subckt outer a b gnd
XM1 a b gnd gnd sg13_lv_nmos w=1u
+ l=0.13u
XIN b gnd inner
XQ1 a gnd b gnd npn13G2 Nx=1
.ends outer
.subckt inner x gnd
XM2 x n1 gnd gnd sg13_lv_pmos w=1u l=0.13u ; gate on an inner node
.ends inner
