* startup: enable to full swing, and the mode the ring starts in

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4
.param vdd=1.2

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
vtun  vtsrc  0   0.6
rtun  vtsrc  vtune 50
ven   ensrc  0   pulse(0 {vdd} 2n 20p 20p 1 2)
ren   ensrc  en  50
vten  tesrc  0   0
rten  tesrc  test_en 50

xdut  vtune ibias en test_en clk_out clk_div vdd 0 hanvoc
cload clk_out 0 50f
cdiv  clk_div 0 10f

* Operating-point guesses: without them the whole-chip operating point fails
* on some mismatch samples and ngspice falls back to a transient.
.nodeset v(xdut.va)=0.7 v(xdut.vb2)=0.3 v(xdut.itail)=0.37 v(xdut.vbx)={vdd-0.85}
.nodeset v(xdut.p1)={vdd-0.29} v(xdut.n1)={vdd-0.29} v(xdut.p2)={vdd-0.29} v(xdut.n2)={vdd-0.29}
.nodeset v(xdut.p3)={vdd-0.29} v(xdut.n3)={vdd-0.29} v(xdut.p4)={vdd-0.29} v(xdut.n4)={vdd-0.29}
.nodeset v(xdut.xrep.oc)={vdd-0.29} v(xdut.xrep.oh)={vdd-0.3} v(xdut.xrep.ol)={vdd-0.28}
.nodeset v(xdut.xrep.xc)={vdd-0.55}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save xdut.p1 xdut.n1 xdut.p2 xdut.n2 xdut.p3 xdut.n3 xdut.p4 xdut.n4
tran 2p 30n
let p1 = v(xdut.p1)
let n1 = v(xdut.n1)
let p2 = v(xdut.p2)
let n2 = v(xdut.n2)
let p3 = v(xdut.p3)
let n3 = v(xdut.n3)
let p4 = v(xdut.p4)
let n4 = v(xdut.n4)
let enable = time * 0 + 2.01n
let band_low = time * 0 + 1.3e9
let band_high = time * 0 + 5.0e9
wrdata startup.dat p1 n1 p2 n2 p3 n3 p4 n4 enable band_low band_high
.endc

.end
