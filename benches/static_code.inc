* Static phase code

* The deck includes a table of tab_im, tab_qm, tab_in and tab_qn against st first.

* Routes off unless a bench alters them
.param tab_ri=0 tab_rq=0
.include code_nodeset.inc

* Controller outputs, held through the drivers' output resistance
Vim3 sim3 0 {im3*vdd_dig}
Vim2 sim2 0 {im2*vdd_dig}
Vim1 sim1 0 {im1*vdd_dig}
Vim0 sim0 0 {im0*vdd_dig}
Vqm3 sqm3 0 {qm3*vdd_dig}
Vqm2 sqm2 0 {qm2*vdd_dig}
Vqm1 sqm1 0 {qm1*vdd_dig}
Vqm0 sqm0 0 {qm0*vdd_dig}
Vineg sineg 0 {tab_in*vdd_dig}
Vqneg sqneg 0 {tab_qn*vdd_dig}
Vrti srti 0 {tab_ri*vdd_dig}
Vrtq srtq 0 {tab_rq*vdd_dig}
Rim3 sim3 i_mag3 200
Rim2 sim2 i_mag2 200
Rim1 sim1 i_mag1 200
Rim0 sim0 i_mag0 200
Rqm3 sqm3 q_mag3 200
Rqm2 sqm2 q_mag2 200
Rqm1 sqm1 q_mag1 200
Rqm0 sqm0 q_mag0 200
Rineg sineg i_neg 200
Rqneg sqneg q_neg 200
Rrti srti route_i 200
Rrtq srtq route_q 200
