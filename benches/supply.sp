* supply: frequency shift from 1.08 V to 1.32 V at fixed tuning, against the
* frequency at the corner's own supply

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4
.param vdd=1.2

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
vtun  vtsrc  0   0.2
rtun  vtsrc  vtune 50
* enable follows whichever supply the run uses
ben   ensrc  0   v = v(vdd) * min(max((time - 1n) / 20p, 0), 1)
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
* Runs, three tuning points at both supply ends and at the corner's supply
* ------------------------------------------------------------------------------

* A 10 ps print step (2 ps before) lets truncation error set the time step:
* 62.25 % against 62.47 % at typ_1p20V_25C and 54.55 % against 54.73 % at
* slow_1p08V_110C, in a third of the time.
.control
set wr_singlescale
set wr_vecnames
save xdut.p4 xdut.n4
let vnominal = @vdd[dc]

foreach vt 0.2 0.6 1.0
  alter vtun dc = $vt
  alter vdd dc = $&vnominal
  tran 10p 16n
  let p4 = v(xdut.p4)
  let n4 = v(xdut.n4)
  let settle = time * 0 + 6n
  set dump = supply_{$vt}_nom.dat
  wrdata $dump p4 n4 settle

  foreach supply 1.08 1.32
    alter vdd dc = $supply
    tran 10p 16n
    let p4 = v(xdut.p4)
    let n4 = v(xdut.n4)
    let settle = time * 0 + 6n
    set dump = supply_{$vt}_{$supply}.dat
    wrdata $dump p4 n4 settle
  end
end
.endc

.end
