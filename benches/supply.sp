* supply: frequency shift from 1.08 V to 1.32 V at fixed tuning

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4
.param vdd=1.2

vdd   vdd    0   1.08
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

* ------------------------------------------------------------------------------
* Runs, three tuning points at both supply ends
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save xdut.p4 xdut.n4

foreach vt 0.2 0.6 1.0
  alter vtun dc = $vt
  alter vdd dc = 1.08
  tran 2p 16n
  let p4 = v(xdut.p4)
  let n4 = v(xdut.n4)
  let settle = time * 0 + 6n
  set dump = supply_{$vt}_low.dat
  wrdata $dump p4 n4 settle

  alter vdd dc = 1.32
  tran 2p 16n
  let p4 = v(xdut.p4)
  let n4 = v(xdut.n4)
  let settle = time * 0 + 6n
  set dump = supply_{$vt}_high.dat
  wrdata $dump p4 n4 settle
end
.endc

.end
