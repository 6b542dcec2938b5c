* Starting point of a static code

* The deck sets tab_im, tab_qm, tab_in, tab_qn, tab_ri and tab_rq first.
.param im3={floor(tab_im/8)} im2={floor(tab_im/4)-2*floor(tab_im/8)}
+ im1={floor(tab_im/2)-2*floor(tab_im/4)} im0={tab_im-2*floor(tab_im/2)}
.param qm3={floor(tab_qm/8)} qm2={floor(tab_qm/4)-2*floor(tab_qm/8)}
+ qm1={floor(tab_qm/2)-2*floor(tab_qm/4)} qm0={tab_qm-2*floor(tab_qm/2)}

* Starting point of the code-dependent lines (nodeset.inc has the reason):
* switch drives, polarity and route latches, quad base levels and the tails.
* A pair with no current (its DAC off, or its tail routed to the test pin)
* settles with its tail near 1 V, but starts it at 0.85 V, 0.5 V under the
* base nodeset: an ff npn13G2 whose base and emitter are held at a Vbe under
* 0.46 V does not converge at 85 C, so a start nearer 1 V fails while the
* nodesets hold.
.nodeset v(xdut.ib0)={im0*vdd_dig} v(xdut.ib1)={im1*vdd_dig} v(xdut.ib2)={im2*vdd_dig} v(xdut.ib3)={im3*vdd_dig}
.nodeset v(xdut.ibb0)={(1-im0)*vdd_dig} v(xdut.ibb1)={(1-im1)*vdd_dig} v(xdut.ibb2)={(1-im2)*vdd_dig} v(xdut.ibb3)={(1-im3)*vdd_dig}
.nodeset v(xdut.qb0)={qm0*vdd_dig} v(xdut.qb1)={qm1*vdd_dig} v(xdut.qb2)={qm2*vdd_dig} v(xdut.qb3)={qm3*vdd_dig}
.nodeset v(xdut.qbb0)={(1-qm0)*vdd_dig} v(xdut.qbb1)={(1-qm1)*vdd_dig} v(xdut.qbb2)={(1-qm2)*vdd_dig} v(xdut.qbb3)={(1-qm3)*vdd_dig}
.nodeset v(xdut.xcbias.ineg_h)={tab_in*vdd} v(xdut.xcbias.ineg_hb)={(1-tab_in)*vdd}
.nodeset v(xdut.xcbias.qneg_h)={tab_qn*vdd} v(xdut.xcbias.qneg_hb)={(1-tab_qn)*vdd}
.nodeset v(xdut.rti_h)={tab_ri*vdd} v(xdut.xcbias.rti_hb)={(1-tab_ri)*vdd}
.nodeset v(xdut.rtq_h)={tab_rq*vdd} v(xdut.xcbias.rtq_hb)={(1-tab_rq)*vdd}
.nodeset v(xdut.ipa)={vdd-0.08-0.4*tab_in} v(xdut.ipb)={vdd-0.48+0.4*tab_in}
.nodeset v(xdut.qpa)={vdd-0.08-0.4*tab_qn} v(xdut.qpb)={vdd-0.48+0.4*tab_qn}
.nodeset v(xdut.xcore.its)={tab_ri > 0 ? 0.85 : (tab_im > 0 ? 0.46 : 0.85)} v(xdut.xcore.itn)={tab_im < 15 ? 0.46 : 0.85}
.nodeset v(xdut.xcore.qts)={tab_rq > 0 ? 0.85 : (tab_qm > 0 ? 0.46 : 0.85)} v(xdut.xcore.qtn)={tab_qm < 15 ? 0.46 : 0.85}
* Level shifter latches, their buffers and cascode bias, in the state of each input
.nodeset v(xdut.xcbias.xlsi.x)={(1-tab_in)*vdd} v(xdut.xcbias.xlsi.y)={tab_in*vdd} v(xdut.xcbias.xlsi.xb)={tab_in*vdd} v(xdut.xcbias.xlsi.yb)={(1-tab_in)*vdd}
.nodeset v(xdut.xcbias.xlsi.vc)=1.37 v(xdut.xcbias.xlsi.vd1)=0.43 v(xdut.xcbias.xlsi.mx)={(1-tab_in)*0.94} v(xdut.xcbias.xlsi.my)={tab_in*0.94}
.nodeset v(xdut.xcbias.xlsq.x)={(1-tab_qn)*vdd} v(xdut.xcbias.xlsq.y)={tab_qn*vdd} v(xdut.xcbias.xlsq.xb)={tab_qn*vdd} v(xdut.xcbias.xlsq.yb)={(1-tab_qn)*vdd}
.nodeset v(xdut.xcbias.xlsq.vc)=1.37 v(xdut.xcbias.xlsq.vd1)=0.43 v(xdut.xcbias.xlsq.mx)={(1-tab_qn)*0.94} v(xdut.xcbias.xlsq.my)={tab_qn*0.94}
.nodeset v(xdut.xcbias.xlri.x)={(1-tab_ri)*vdd} v(xdut.xcbias.xlri.y)={tab_ri*vdd} v(xdut.xcbias.xlri.xb)={tab_ri*vdd} v(xdut.xcbias.xlri.yb)={(1-tab_ri)*vdd}
.nodeset v(xdut.xcbias.xlri.vc)=1.37 v(xdut.xcbias.xlri.vd1)=0.43 v(xdut.xcbias.xlri.mx)={(1-tab_ri)*0.94} v(xdut.xcbias.xlri.my)={tab_ri*0.94}
.nodeset v(xdut.xcbias.xlrq.x)={(1-tab_rq)*vdd} v(xdut.xcbias.xlrq.y)={tab_rq*vdd} v(xdut.xcbias.xlrq.xb)={tab_rq*vdd} v(xdut.xcbias.xlrq.yb)={(1-tab_rq)*vdd}
.nodeset v(xdut.xcbias.xlrq.vc)=1.37 v(xdut.xcbias.xlrq.vd1)=0.43 v(xdut.xcbias.xlrq.mx)={(1-tab_rq)*0.94} v(xdut.xcbias.xlrq.my)={tab_rq*0.94}
