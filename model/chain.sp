* Channel blocks with the core's inputs brought out

* The model's block chains. The QAF's outputs (qi, qq) and the core's inputs
* (ci, cq) are separate ports: a bench joins them for the front end, or drives
* the core's inputs from sources for the back end. Wired apart from txch so
* that a wiring fault in txch shows as a disagreement with the model.
.subckt txch_chain rf_in_p rf_in_n rf_out iref
+ i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0 i_neg q_neg route_i route_q
+ test vdd vdd_dig gnd qi_p qi_n qq_p qq_n ci_p ci_n cq_p cq_n vb

XBIAS iref ib_lca ib_core ib_drv vdd gnd bias
XLCA rf_in_p rf_in_n la_p la_n ib_lca vdd gnd lca
XQAF la_p la_n qi_p qi_n qq_p qq_n vb gnd qaf
XCORE ci_p ci_n cq_p cq_n ps_p ps_n ipa ipb qpa qpb nva nvb
+ ib0 ibb0 ib1 ibb1 ib2 ibb2 ib3 ibb3 qb0 qbb0 qb1 qbb1 qb2 qbb2 qb3 qbb3
+ ngate nfb rsd rcd rti_h rtq_h test vdd vdd_dig gnd vsps_core
XCBIAS i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0 i_neg q_neg route_i route_q
+ ib0 ibb0 ib1 ibb1 ib2 ibb2 ib3 ibb3 qb0 qbb0 qb1 qbb1 qb2 qbb2 qb3 qbb3
+ ipa ipb qpa qpb nva nvb ngate nfb rsd rcd rti_h rtq_h vb ib_core vdd vdd_dig gnd vsps_bias
XDRV ps_p ps_n rf_out ib_drv vdd gnd driver

* Wire loads as in txch
XCW1 la_p gnd cparasitic c=10f
XCW2 la_n gnd cparasitic c=10f
XCW3 ci_p gnd cparasitic c=6f
XCW4 ci_n gnd cparasitic c=6f
XCW5 cq_p gnd cparasitic c=6f
XCW6 cq_n gnd cparasitic c=6f
XCW7 ps_p gnd cparasitic c=12f
XCW8 ps_n gnd cparasitic c=12f
XCW9 ib_lca gnd cparasitic c=20f
XCW10 ib_core gnd cparasitic c=20f
XCW11 ib_drv gnd cparasitic c=20f

.ends txch_chain
