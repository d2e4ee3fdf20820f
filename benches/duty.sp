* duty: output clock duty cycle at both tuning ends

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4
.param vdd=1.2

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
vtun  vtsrc  0   0.2
rtun  vtsrc  vtune 50
ven   ensrc  0   pulse(0 {vdd} 1n 20p 20p 1 2)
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
* Runs
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save clk_out vdd

tran 2p 20n
let half = v(vdd) / 2
let settle = time * 0 + 8n
wrdata duty_low.dat clk_out settle half

alter vtun dc = 1.0
tran 2p 20n
let half = v(vdd) / 2
let settle = time * 0 + 8n
wrdata duty_high.dat clk_out settle half
.endc

.end
