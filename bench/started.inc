* running-state guesses for the core xdut

* Started state
* The core has three self-biased loops, and an operating point from scratch
* can land in their zero state. The analysis starts from these guesses near
* the running state, taken from the operating point of the running core at
* tt, 1.2 V and 25 C. Every deck that includes them also checks that the
* loops run.
.nodeset v(xdut.xbias.vgp)={vdd-0.548} v(xdut.xbias.vgw)=0.144 v(xdut.xbias.vgn)=0.393
+ v(xdut.xbias.vgc)=0.494 v(xdut.xbias.tap)=0.060 v(xdut.xbias.run)={vdd}
+ v(xdut.xcurv.ptat_p)={vdd-0.297} v(xdut.xcurv.scm_gate)={vdd-0.457} v(xdut.xcurv.scm_tap)={vdd-0.067}
+ v(xdut.xcurv.ptat_n)=0.142 v(xdut.xcurv.ptat_cas)=0.287 v(xdut.xcurv.start_gate)={vdd}
+ v(xdut.ib_curv)={vdd-0.285} v(xdut.ib_fvs)={vdd-0.582} v(xdut.ib_mir)={vdd-0.479}
+ v(xdut.xfvs.tail)={vdd-0.277} v(xdut.xfvs.d1)=0.248 v(xdut.icorr)=0.248 v(xdut.xfvs.vs)=0.587
+ v(vfp)=0.290 v(vfn)=0.273
