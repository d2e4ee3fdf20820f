* tune: ring frequency and swing at both tuning ends

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Each run starts from power-up with no operating point: supply and ibias
* ramp from 0 V with en low, and the ring is enabled once the vref filter and
* the bias loops have settled.
.param tramp=20n
.param tenable=20u
.csparam tenable={tenable}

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

* Steps up to 50 ns while the ring is held; truncation error sets the step
* once it runs. Figures are taken from 12 ns after enable.
.control
set wr_singlescale
set wr_vecnames
save xdut.p4 xdut.n4 xdut.ysum xdut.yref xdut.xrep.oc xdut.xrep.vcm
let tstop = tenable + 24n
let tsave = tenable - 10n

* low end
alter vtun dc = 0.2
tran 2p $&tstop $&tsave 50n uic

* bias settled at enable
meas tran ysum_at find v(xdut.ysum)     at=$&tenable
meas tran yref_at find v(xdut.yref)     at=$&tenable
meas tran oc_at   find v(xdut.xrep.oc)  at=$&tenable
meas tran vcm_at  find v(xdut.xrep.vcm) at=$&tenable
let servo_error_mv = abs(ysum_at - yref_at) * 1e3
let cm_error_mv    = abs(oc_at - vcm_at) * 1e3
echo "tune at the low end: servo error $&servo_error_mv mV, common-mode error $&cm_error_mv mV at enable"

let p4 = v(xdut.p4)
let n4 = v(xdut.n4)
let settle = time * 0 + tenable + 12n
set dump = tune_{low}.dat
wrdata $dump p4 n4 settle

* high end
alter vtun dc = 1.0
tran 2p $&tstop $&tsave 50n uic

* bias settled at enable
meas tran ysum_at find v(xdut.ysum)     at=$&tenable
meas tran yref_at find v(xdut.yref)     at=$&tenable
meas tran oc_at   find v(xdut.xrep.oc)  at=$&tenable
meas tran vcm_at  find v(xdut.xrep.vcm) at=$&tenable
let servo_error_mv = abs(ysum_at - yref_at) * 1e3
let cm_error_mv    = abs(oc_at - vcm_at) * 1e3
echo "tune at the high end: servo error $&servo_error_mv mV, common-mode error $&cm_error_mv mV at enable"

let p4 = v(xdut.p4)
let n4 = v(xdut.n4)
let settle = time * 0 + tenable + 12n
set dump = tune_{high}.dat
wrdata $dump p4 n4 settle
.endc

.end
