* channel operating-point start
* Under uic a nodeset acts as an initial value: the start-up bench sets vstart to 0 before its transient.
.include vstart.inc

* the loop nodes and the bulks start at vcm, their op and divider value; the integrator nodes one string
* step below (0.88 vstart), and the lead follower's bulks half a step, as their tap sets them
.nodeset v(out)={vstart} v(xdut.ap1)={vstart} v(xdut.vo)={vstart}
.nodeset v(xdut.xcore.xap1.x)={0.88*vstart} v(xdut.xcore.xap2.x)={0.88*vstart}
.nodeset v(xdut.xcore.xap1.xint_bp)={vstart} v(xdut.xcore.xap1.xint_bn)={vstart}
.nodeset v(xdut.xcore.xap1.xfol_bp)={0.94*vstart} v(xdut.xcore.xap1.xfol_bn)={0.94*vstart}
.nodeset v(xdut.xcore.xap2.xint.bp)={vstart} v(xdut.xcore.xap2.xint.bn)={vstart}
.nodeset v(xdut.xcore.xap2.xfol.bp)={vstart} v(xdut.xcore.xap2.xfol.bn)={vstart}
.nodeset v(xdut.xcore.xgain.bp)={vstart} v(xdut.xcore.xgain.bn)={vstart}
.nodeset v(xdut.xcore.xres.bp)={vstart} v(xdut.xcore.xres.bn)={vstart}
