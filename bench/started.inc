* running-state guesses for the core xdut

* Started state
* The core has three self-biased loops, and an operating point from scratch
* can land in their zero state. The analysis starts from these guesses near
* the running state, taken from the end of a wake transient at tt. Every deck
* that includes them also checks that the loops run.
.nodeset v(xdut.xbias.vgp)={vdd-0.536} v(xdut.xbias.vgw)=0.158 v(xdut.xbias.vgn)=0.381
+ v(xdut.xbias.vgc)=0.473 v(xdut.xbias.tap)=0.051 v(xdut.xbias.run)={vdd}
+ v(xdut.xcurv.ptat_p)={vdd-0.299} v(xdut.xcurv.scm_gate)={vdd-0.458} v(xdut.xcurv.scm_tap)={vdd-0.068}
+ v(xdut.xcurv.ptat_n)=0.155 v(xdut.xcurv.ptat_cas)=0.30 v(xdut.xcurv.start_gate)={vdd}
+ v(xdut.ib_curv)={vdd-0.285} v(xdut.ib_fvs)={vdd-0.575} v(xdut.ib_mir)={vdd-0.535}
+ v(xdut.xfvs.tail)={vdd-0.276} v(xdut.xfvs.d1)=0.169 v(xdut.icorr)=0.174 v(xdut.xfvs.vs)=0.627
+ v(vfp)=0.254 v(vfn)=0.241
