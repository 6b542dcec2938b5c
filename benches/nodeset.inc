* Starting point of the operating point

* The kit's PSP MOS and VBIC models take no limited Newton steps, so from all
* zeros the first step throws every node fed by a current (the reference
* diodes, the mirror gate lines, the cascode stacks) far out of range, and
* ngspice falls back on some 600 iterations of gmin stepping. These nodesets
* start each bias line near its settled level, tracking the supply; they
* steer the solver only and leave the solution as it is. The code-dependent
* lines are set in static_code.inc.
.nodeset v(vdd)={vdd-0.015} v(vdd_dig)={vdd_dig} v(iref)={1.0-0.46*(vdd-2.5)}

* Reference outputs and the mirror
.nodeset v(xdut.ib_lca)={1.44-1.0*(vdd-2.5)} v(xdut.ib_core)={1.47-0.9*(vdd-2.5)} v(xdut.ib_drv)={1.49-1.0*(vdd-2.5)}
.nodeset v(xdut.xbias.pcas)={1.58+1.45*(vdd-2.5)} v(xdut.xbias.pbc)={1.06+1.54*(vdd-2.5)}
.nodeset v(xdut.xbias.p0)={2.13+1.04*(vdd-2.5)} v(xdut.xbias.p1)={2.13+1.04*(vdd-2.5)}
.nodeset v(xdut.xbias.p2)={2.13+1.04*(vdd-2.5)} v(xdut.xbias.p3)={2.13+1.04*(vdd-2.5)}

* LCA and driver references, tails and bases
.nodeset v(xdut.xlca.pf)={1.16+1.84*(vdd-2.5)} v(xdut.xlca.pn)={1.02+1.76*(vdd-2.5)}
.nodeset v(xdut.xlca.vrep)={1.36-0.4*(vdd-2.5)} v(xdut.xlca.tail)=0.46
.nodeset v(xdut.xlca.bp)={1.36-0.36*(vdd-2.5)} v(xdut.xlca.bn)={1.36-0.36*(vdd-2.5)}
.nodeset v(xdut.xdrv.x)=0.63 v(xdut.xdrv.y)=0.63 v(xdut.xdrv.tail)=0.47
.nodeset v(xdut.xdrv.bp)={1.37-0.2*(vdd-2.5)} v(xdut.xdrv.bn)={1.37-0.2*(vdd-2.5)}

* Core references, guard and null-cell base levels
.nodeset v(xdut.nfb)={0.59-0.46*(vdd-2.5)} v(xdut.ngate)={0.59-0.46*(vdd-2.5)}
.nodeset v(xdut.xcbias.pref)={1.37+1.5*(vdd-2.5)} v(xdut.xcbias.nhv)={1.02-0.44*(vdd-2.5)}
.nodeset v(xdut.xcbias.vrep)={1.35-0.45*(vdd-2.5)} v(xdut.xcbias.ncas)={2.19+0.76*(vdd-2.5)}
.nodeset v(xdut.xcbias.nodig)=0.08 v(xdut.xcbias.ndl)=0.08
.nodeset v(xdut.nva)={vdd-0.08} v(xdut.nvb)={vdd-0.48}
