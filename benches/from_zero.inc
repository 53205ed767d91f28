* Start-up from a dead supply: every loop node and bulk from 0.
* Under uic the fixture's .nodeset lines would act as initial values; .ic takes precedence.
.ic v(out)=0 v(xdut.ap1)=0 v(xdut.vo)=0
.ic v(xdut.xcore.xap1.x)=0 v(xdut.xcore.xap2.x)=0 v(xdut.xcore.xap1.xint_bp)=0
.ic v(xdut.xcore.xap1.xint_bn)=0 v(xdut.xcore.xap1.xfol_bp)=0 v(xdut.xcore.xap1.xfol_bn)=0
.ic v(xdut.xcore.xap2.xint.bp)=0 v(xdut.xcore.xap2.xint.bn)=0 v(xdut.xcore.xap2.xfol.bp)=0
.ic v(xdut.xcore.xap2.xfol.bn)=0 v(xdut.xcore.xgain.bp)=0 v(xdut.xcore.xgain.bn)=0
.ic v(xdut.xcore.xres.bp)=0 v(xdut.xcore.xres.bn)=0
