* Starting point of the core bases

* The QAF's outputs and vb, named as in txch; the model's chains name their
* own (nodeset.inc has the reason).
.nodeset v(xdut.i_p)=1.345 v(xdut.i_n)=1.345 v(xdut.q_p)=1.345 v(xdut.q_n)=1.345 v(xdut.vb)=1.345
