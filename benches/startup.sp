* startup: enable to full swing, and the mode the ring starts in

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Hold phase and ring phase as in the tune bench: the run starts from the
* operating point with en low, and the maximum step is a hundredth of the
* period at 5 GHz. The held ring is a point of rest there, so the restart
* bench, which stops a running ring, is the one that shows the hold.
.param tenable=2n
.param tmax=2p
.csparam tenable={tenable}
.csparam tmax={tmax}

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
vtun  vtsrc  0   0.6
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
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save xdut.p1 xdut.n1 xdut.p2 xdut.n2 xdut.p3 xdut.n3 xdut.p4 xdut.n4
+    xdut.ysum xdut.yref xdut.xrep.oc xdut.xrep.vcm
let tstop = tenable + 30n
tran $&tmax $&tstop 0 $&tmax

* bias settled at enable
meas tran ysum_at   find v(xdut.ysum)       at=$&tenable
meas tran yref_at   find v(xdut.yref)       at=$&tenable
meas tran oc_at     find v(xdut.xrep.oc)    at=$&tenable
meas tran vcm_at    find v(xdut.xrep.vcm)   at=$&tenable
let servo_error_mv = abs(ysum_at - yref_at) * 1e3
let cm_error_mv    = abs(oc_at - vcm_at) * 1e3
echo "servo_error_mv = $&servo_error_mv"
echo "cm_error_mv = $&cm_error_mv"

if servo_error_mv > 5 | cm_error_mv > 50
  echo "the bias loops are not settled at enable, no waveform written"
else
  let p1 = v(xdut.p1)
  let n1 = v(xdut.n1)
  let p2 = v(xdut.p2)
  let n2 = v(xdut.n2)
  let p3 = v(xdut.p3)
  let n3 = v(xdut.n3)
  let p4 = v(xdut.p4)
  let n4 = v(xdut.n4)
  * mid-point of the en edge at tenable
  let enable = time * 0 + tenable + 10p
  let band_low = time * 0 + 1.1e9
  let band_high = time * 0 + 5.3e9
  wrdata startup.dat p1 n1 p2 n2 p3 n3 p4 n4 enable band_low band_high
end
.endc

.end
