* duty: output clock duty cycle at both tuning ends

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Hold phase and ring phase as in the tune bench: each run starts from the
* operating point with en low, and the maximum step is a hundredth of the
* period at 5 GHz once en rises.
.param tenable=0.2n
.param tmax=2p
.csparam tenable={tenable}
.csparam tmax={tmax}
.csparam vmid={vdd/2}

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

.control
set wr_singlescale
set wr_vecnames
save clk_out xdut.ysum xdut.yref xdut.xrep.oc xdut.xrep.vcm
let tstop = tenable + 20n

alter vtun dc = 0.2
tran $&tmax $&tstop 0 $&tmax
let servo_error_mv = abs(v(xdut.ysum)[0] - v(xdut.yref)[0]) * 1e3
let cm_error_mv    = abs(v(xdut.xrep.oc)[0] - v(xdut.xrep.vcm)[0]) * 1e3
if servo_error_mv > 5 | cm_error_mv > 50
  echo "the bias loops are not settled at enable ($&servo_error_mv mV, $&cm_error_mv mV), no waveform written"
else
  let half = time * 0 + vmid
  let settle = time * 0 + tenable + 8n
  wrdata duty_low.dat clk_out settle half
end

alter vtun dc = 1.0
tran $&tmax $&tstop 0 $&tmax
let servo_error_mv = abs(v(xdut.ysum)[0] - v(xdut.yref)[0]) * 1e3
let cm_error_mv    = abs(v(xdut.xrep.oc)[0] - v(xdut.xrep.vcm)[0]) * 1e3
if servo_error_mv > 5 | cm_error_mv > 50
  echo "the bias loops are not settled at enable ($&servo_error_mv mV, $&cm_error_mv mV), no waveform written"
else
  let half = time * 0 + vmid
  let settle = time * 0 + tenable + 8n
  wrdata duty_high.dat clk_out settle half
end
.endc

.end
