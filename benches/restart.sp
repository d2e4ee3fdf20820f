* restart: a running ring stopped by en and started again

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Hold phase and ring phase as in the tune bench, from the operating point
* with en low; the ring then runs for 15 ns, is held for 20 ns and is enabled
* again. The maximum step stays a hundredth of the period at 5 GHz.
.param tenable=0.2n
.param tmax=2p
.param tstop_en={tenable+15n}
.param tagain={tenable+35n}
.csparam tmax={tmax}
.csparam tenable={tenable}
.csparam tstop_en={tstop_en}
.csparam tagain={tagain}

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
vtun  vtsrc  0   0.6
rtun  vtsrc  vtune 50
ven   ensrc  0   pwl(0 0 {tenable} 0 {tenable+20p} {vdd} {tstop_en} {vdd} {tstop_en+20p} 0
+                    {tagain} 0 {tagain+20p} {vdd})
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
let tstop = tagain + 25n
tran $&tmax $&tstop 0 $&tmax

let servo_error_mv = abs(v(xdut.ysum)[0] - v(xdut.yref)[0]) * 1e3
let cm_error_mv    = abs(v(xdut.xrep.oc)[0] - v(xdut.xrep.vcm)[0]) * 1e3
if servo_error_mv > 5 | cm_error_mv > 50
  echo "the bias loops are not settled at enable ($&servo_error_mv mV, $&cm_error_mv mV), no waveform written"
else
  let p1 = v(xdut.p1)
  let n1 = v(xdut.n1)
  let p2 = v(xdut.p2)
  let n2 = v(xdut.n2)
  let p3 = v(xdut.p3)
  let n3 = v(xdut.n3)
  let p4 = v(xdut.p4)
  let n4 = v(xdut.n4)
  * mid-points of the en edges
  let disable = time * 0 + tstop_en + 10p
  let reenable = time * 0 + tagain + 10p
  let band_low = time * 0 + 1.1e9
  let band_high = time * 0 + 5.3e9
  wrdata restart.dat p1 n1 p2 n2 p3 n3 p4 n4 disable reenable band_low band_high
end
.endc

.end
