* Starting point of the operating point

* The kit's PSP MOS and VBIC models take no limited Newton steps, so from all
* zeros the first step throws every node fed by a current (the reference
* diodes, the mirror gate lines, the cascode stacks) far out of range, and
* ngspice falls back on some 600 iterations of gmin stepping. These nodesets
* start each bias line near its settled level, tracking the supply; they
* steer the solver only and leave the solution as it is. The code-dependent
* lines are set in static_code.inc. Each level moves with vdd as it does at a
* fixed process (slope 0 or 1, measured at tt), and with the process through
* vdd_dig, which sets the corner and which the push bench leaves alone.
.nodeset v(vdd)={vdd-0.015} v(vdd_dig)={vdd_dig} v(iref)={1.0-0.48*(vdd_dig-1.2)}

* Reference outputs and the mirror
.nodeset v(xdut.ib_lca)={1.44-1.04*(vdd_dig-1.2)} v(xdut.ib_core)={1.47-0.94*(vdd_dig-1.2)} v(xdut.ib_drv)={1.49-1.04*(vdd_dig-1.2)}
.nodeset v(xdut.xbias.pcas)={1.58+(vdd-2.5)+0.47*(vdd_dig-1.2)} v(xdut.xbias.pbc)={1.06+(vdd-2.5)+0.56*(vdd_dig-1.2)}
.nodeset v(xdut.xbias.p0)={2.13+(vdd-2.5)+0.04*(vdd_dig-1.2)} v(xdut.xbias.p1)={2.13+(vdd-2.5)+0.04*(vdd_dig-1.2)}
.nodeset v(xdut.xbias.p2)={2.13+(vdd-2.5)+0.04*(vdd_dig-1.2)} v(xdut.xbias.p3)={2.13+(vdd-2.5)+0.04*(vdd_dig-1.2)}

* LCA and driver references, tails and bases
.nodeset v(xdut.xlca.pf)={1.16+(vdd-2.5)+0.88*(vdd_dig-1.2)} v(xdut.xlca.pn)={1.02+(vdd-2.5)+0.79*(vdd_dig-1.2)}
.nodeset v(xdut.xlca.vrep)={1.36-0.42*(vdd_dig-1.2)} v(xdut.xlca.tail)=0.46
.nodeset v(xdut.xlca.bp)={1.36-0.38*(vdd_dig-1.2)} v(xdut.xlca.bn)={1.36-0.38*(vdd_dig-1.2)}
.nodeset v(xdut.xdrv.x)=0.63 v(xdut.xdrv.y)=0.63 v(xdut.xdrv.tail)=0.47
.nodeset v(xdut.xdrv.bp)={1.37+0.2*(vdd-2.5)-0.42*(vdd_dig-1.2)} v(xdut.xdrv.bn)={1.37+0.2*(vdd-2.5)-0.42*(vdd_dig-1.2)}

* Core references, guard and null-cell base levels
.nodeset v(xdut.nfb)={0.59-0.48*(vdd_dig-1.2)} v(xdut.ngate)={0.59-0.48*(vdd_dig-1.2)}
.nodeset v(xdut.xcbias.pref)={1.37+(vdd-2.5)+0.52*(vdd_dig-1.2)} v(xdut.xcbias.nhv)={1.02-0.46*(vdd_dig-1.2)}
.nodeset v(xdut.xcbias.vrep)={1.35-0.47*(vdd_dig-1.2)} v(xdut.xcbias.ncas)={2.19+0.25*(vdd-2.5)+0.53*(vdd_dig-1.2)}
.nodeset v(xdut.xcbias.nodig)=0.08 v(xdut.xcbias.ndl)=0.08
.nodeset v(xdut.nva)={vdd-0.08} v(xdut.nvb)={vdd-0.48}

* HBT thermal nodes at ambient. At the junction start of an operating point
* ngspice puts every VBIC at its critical Vbe, several mA, and at 85 C the
* self-heating node then runs away to NaN; held at 0 while the nodesets hold,
* it rises to its 1 to 25 K once the bias has settled.
.nodeset v(xdut.xlca.xq1.t)=0 v(xdut.xlca.xq2.t)=0 v(xdut.xlca.xq3.t)=0 v(xdut.xlca.xq4.t)=0
.nodeset v(xdut.xlca.xqc1.t)=0 v(xdut.xlca.xqc2.t)=0 v(xdut.xlca.xqr.t)=0
.nodeset v(xdut.xcbias.xqr.t)=0
.nodeset v(xdut.xcore.xqin1.t)=0 v(xdut.xcore.xqin2.t)=0 v(xdut.xcore.xqin3.t)=0 v(xdut.xcore.xqin4.t)=0
.nodeset v(xdut.xcore.xqin5.t)=0 v(xdut.xcore.xqin6.t)=0 v(xdut.xcore.xqis1.t)=0 v(xdut.xcore.xqis2.t)=0
.nodeset v(xdut.xcore.xqis3.t)=0 v(xdut.xcore.xqis4.t)=0 v(xdut.xcore.xqis5.t)=0 v(xdut.xcore.xqis6.t)=0
.nodeset v(xdut.xcore.xqqn1.t)=0 v(xdut.xcore.xqqn2.t)=0 v(xdut.xcore.xqqn3.t)=0 v(xdut.xcore.xqqn4.t)=0
.nodeset v(xdut.xcore.xqqn5.t)=0 v(xdut.xcore.xqqn6.t)=0 v(xdut.xcore.xqqs1.t)=0 v(xdut.xcore.xqqs2.t)=0
.nodeset v(xdut.xcore.xqqs3.t)=0 v(xdut.xcore.xqqs4.t)=0 v(xdut.xcore.xqqs5.t)=0 v(xdut.xcore.xqqs6.t)=0
.nodeset v(xdut.xdrv.xq1.t)=0 v(xdut.xdrv.xq2.t)=0 v(xdut.xdrv.xq3.t)=0 v(xdut.xdrv.xq4.t)=0
.nodeset v(xdut.xdrv.xqc1.t)=0 v(xdut.xdrv.xqc2.t)=0 v(xdut.xdrv.xqr.t)=0

* Core collector lines and the driver's base reference; with the thermal
* nodes and the core bases these let 85 C converge directly as well. The core
* bases are named by each bench: nodeset_bases.inc for the channel, its own
* line in each of the model's chain decks.
.nodeset v(xdut.ps_p)={vdd-0.037} v(xdut.ps_n)={vdd-0.037}
.nodeset v(xdut.xdrv.vbr)=1.37 v(xdut.xdrv.vbq)=1.34 v(xdut.xdrv.er)=0.5
