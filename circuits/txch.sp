* Transmit channel, blocks joined

.subckt txch rf_in_p rf_in_n rf_out iref
+ i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0 i_neg q_neg route_i route_q
+ test vdd vdd_dig gnd

XBIAS iref ib_lca ib_core ib_drv vdd gnd bias
XLCA rf_in_p rf_in_n la_p la_n ib_lca vdd gnd lca
XQAF la_p la_n i_p i_n q_p q_n vb gnd qaf
XCORE i_p i_n q_p q_n ps_p ps_n ipa ipb qpa qpb nva nvb
+ ib0 ibb0 ib1 ibb1 ib2 ibb2 ib3 ibb3 qb0 qbb0 qb1 qbb1 qb2 qbb2 qb3 qbb3
+ ngate nfb_c rsd_c rcd_c rti_h rtq_h test vdd vdd_dig vss_core vsps_core
* Bench probes: 0 V current probes on the core's ground and its two
* reference half-units (DAC current at power-up, full scale in mission mode)
* and an injection point in the unit-gate loop (loop gain)
Vgcore vss_core gnd 0
Vrsd rsd rsd_c 0
Vrcd rcd rcd_c 0
Vnfb nfb nfb_c 0
XCBIAS i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0 i_neg q_neg route_i route_q
+ ib0 ibb0 ib1 ibb1 ib2 ibb2 ib3 ibb3 qb0 qbb0 qb1 qbb1 qb2 qbb2 qb3 qbb3
+ ipa ipb qpa qpb nva nvb ngate nfb rsd rcd rti_h rtq_h vb ib_core vdd vdd_dig gnd vsps_bias
XDRV ps_p ps_n rf_out ib_drv vdd gnd driver

* Wire loads between blocks
XCW1 la_p gnd cparasitic c=10f
XCW2 la_n gnd cparasitic c=10f
XCW3 i_p gnd cparasitic c=6f
XCW4 i_n gnd cparasitic c=6f
XCW5 q_p gnd cparasitic c=6f
XCW6 q_n gnd cparasitic c=6f
XCW7 ps_p gnd cparasitic c=12f
XCW8 ps_n gnd cparasitic c=12f
XCW9 ib_lca gnd cparasitic c=20f
XCW10 ib_core gnd cparasitic c=20f
XCW11 ib_drv gnd cparasitic c=20f

.ends txch
