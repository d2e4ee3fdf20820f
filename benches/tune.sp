* tune: ring frequency and swing at both tuning ends

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Hold phase and ring phase. Each run starts from the operating point with en
* low, the held ring with its bias settled (the powerup bench shows that a
* supply ramp from 0 V reaches it), and en rises at tenable. The maximum step
* is tmax, a hundredth of the period at 5 GHz, the top of the ring span: at
* about 9 points a period the integrator damps the ring.
.param tenable=0.2n
.param tmax=2p
.csparam tenable={tenable}
.csparam tmax={tmax}

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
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

.include $ROOT/benches/held_bias.inc

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Figures are taken from 6 ns after enable, over at least ten periods.
.control
set wr_singlescale
set wr_vecnames
save xdut.p4 xdut.n4 xdut.ysum xdut.yref xdut.xrep.oc xdut.xrep.vcm
let tstop = tenable + 16n

let pass = 0
foreach vt 0.2 1.0
  alter vtun dc = $vt
  if pass = 0
    set end = low
  else
    set end = high
  end
  let pass = pass + 1
  tran $&tmax $&tstop 0 $&tmax

  * bias settled at enable, or no waveform
  let servo_error_mv = abs(v(xdut.ysum)[0] - v(xdut.yref)[0]) * 1e3
  let cm_error_mv    = abs(v(xdut.xrep.oc)[0] - v(xdut.xrep.vcm)[0]) * 1e3
  echo "tune at vtune $vt: servo error $&servo_error_mv mV, common-mode error $&cm_error_mv mV at enable"
  if servo_error_mv > 5 | cm_error_mv > 50
    echo "tune at vtune $vt: the bias loops are not settled at enable, no waveform written"
  else
    let p4 = v(xdut.p4)
    let n4 = v(xdut.n4)
    let settle = time * 0 + tenable + 6n
    set dump = tune_{$end}.dat
    wrdata $dump p4 n4 settle
  end
end
.endc

.end
