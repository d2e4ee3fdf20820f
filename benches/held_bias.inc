* ==============================================================================
* held_bias.inc
* Operating-point guesses of the held ring
* ==============================================================================

* The ring benches start from the operating point with en low, the held ring
* with its bias loops settled. Without these guesses the solver can settle in
* the dead state of the loops, where every replica output sits at vss; each
* bench checks the loops at enable and writes no waveform from that state.
.nodeset v(xdut.va)=0.7 v(xdut.vb2)=0.3 v(xdut.tailg)=0.45 v(xdut.tl)=0.7
.nodeset v(xdut.ysum)=0.1 v(xdut.yref)=0.1
.nodeset v(xdut.p1)=0.8 v(xdut.n1)=0.8 v(xdut.p2)=0.8 v(xdut.n2)=0.8
.nodeset v(xdut.p3)=0.8 v(xdut.n3)=0.8 v(xdut.p4)=0.8 v(xdut.n4)=0.8
.nodeset v(xdut.xrep.oc)=0.8 v(xdut.xrep.oh)=0.79 v(xdut.xrep.ol)=0.82 v(xdut.xrep.vcm)=0.8
