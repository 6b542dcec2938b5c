* Channel bench fixture

.include supplies.inc

XDUT rf_in_p rf_in_n rf_out iref i_mag3 i_mag2 i_mag1 i_mag0 q_mag3 q_mag2 q_mag1 q_mag0
+ i_neg q_neg route_i route_q test vdd vdd_dig 0 txch
.include nodeset.inc
.include nodeset_bases.inc
