* duty: output clock duty cycle at both tuning ends

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Each run starts from power-up with no operating point, as in the tune bench.
.param tramp=20n
.param tenable=20u
.csparam tenable={tenable}
.csparam vmid={vdd/2}

vdd   vdd    0   pwl(0 0 {tramp} {vdd})
iref  vdd    ibias pwl(0 0 {tramp} 50u)
vtun  vtsrc  0   0.2
rtun  vtsrc  vtune 50
ven   ensrc  0   pwl(0 0 {tenable} 0 {tenable+20p} {vdd})
ren   ensrc  en  50
vten  tesrc  0   0
rten  tesrc  test_en 50

.include $ROOT/spice/hanvoc.sp
xdut  vtune ibias en test_en clk_out clk_div vdd 0 hanvoc
cload clk_out 0 50f
cdiv  clk_div 0 10f

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save clk_out
let tstop = tenable + 20n
let tsave = tenable - 10n

alter vtun dc = 0.2
tran 2p $&tstop $&tsave 50n uic
let half = time * 0 + vmid
let settle = time * 0 + tenable + 8n
wrdata duty_low.dat clk_out settle half

alter vtun dc = 1.0
tran 2p $&tstop $&tsave 50n uic
let half = time * 0 + vmid
let settle = time * 0 + tenable + 8n
wrdata duty_high.dat clk_out settle half
.endc

.end
