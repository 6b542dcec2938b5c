* Starting point with the controller in reset

* At the operating point the controller has not run, so every output is low:
* both DACs off, no inversion, routes off.
.param tab_im=0 tab_qm=0 tab_in=0 tab_qn=0 tab_ri=0 tab_rq=0
.include code_nodeset.inc
