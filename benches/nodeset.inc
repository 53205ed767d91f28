* channel operating-point start
* Under uic a nodeset acts as an initial value: the start-up bench sets vstart to 0 before its transient.
.include vstart.inc

* the loop nodes and the bulks start at vcm, their op and divider value
.nodeset v(out)={vstart} v(xdut.ap1)={vstart} v(xdut.vo)={vstart}
.nodeset v(xdut.xcore.xap1.x)={vstart} v(xdut.xcore.xap2.x)={vstart}
.nodeset v(xdut.xcore.xap1.xint_bp)={vstart} v(xdut.xcore.xap1.xint_bn)={vstart}
.nodeset v(xdut.xcore.xap1.xfol_bp)={vstart} v(xdut.xcore.xap1.xfol_bn)={vstart}
.nodeset v(xdut.xcore.xap2.xint.bp)={vstart} v(xdut.xcore.xap2.xint.bn)={vstart}
.nodeset v(xdut.xcore.xap2.xfol.bp)={vstart} v(xdut.xcore.xap2.xfol.bn)={vstart}
.nodeset v(xdut.xcore.xgain.bp)={vstart} v(xdut.xcore.xgain.bn)={vstart}
.nodeset v(xdut.xcore.xres.bp)={vstart} v(xdut.xcore.xres.bn)={vstart}
