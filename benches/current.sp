* current: supply current at the top of the tuning range, test mode running

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4
.param vdd=1.2

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
vtun  vtsrc  0   1.0
rtun  vtsrc  vtune 50
ven   ensrc  0   pulse(0 {vdd} 1n 20p 20p 1 2)
ren   ensrc  en  50
vten  tesrc  0   {vdd}
rten  tesrc  test_en 50

xdut  vtune ibias en test_en clk_out clk_div vdd 0 hanvoc
cload clk_out 0 50f

* tester inputs of the logic, 50 ohm and 20 ps edges
vref  refsrc 0   pulse(0 {vdd} 3.5n 20p 20p 4.98n 10n)
rref  refsrc ref_clk 50
vrst  rstsrc 0   pwl(0 0 2.5n 0 2.52n {vdd})
rrst  rstsrc rst_n 50
vwin  winsrc 0   0
rwin  winsrc win 50

* logic as the kit's gates on transistors, from the same supply
xlog  clk_div ref_clk rst_n test_en win win
+     c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 done vdd 0 test_counter_gates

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
save vdd#branch xlog.cclk
tran 2p 30n
meas tran idd avg vdd#branch from=10n to=30n
meas tran prescaled when v(xlog.cclk) = 0.6 rise=3
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
.endc

.end
