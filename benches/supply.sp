* supply: frequency shift from 1.08 V to 1.32 V at fixed tuning, against the
* mean of the two, and the shift of I2

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Hold phase and ring phase as in the tune bench: each run starts from the
* operating point with en low at its own supply, and the maximum step is a
* hundredth of the period at 5 GHz once en rises. vsup is the run's supply.
.param tenable=0.2n
.param tmax=2p
.param vsup={vdd}
.csparam tenable={tenable}
.csparam tmax={tmax}

vdd   vdd    0   {vsup}
iref  vdd    ibias 50u
vtun  vtsrc  0   0.2
rtun  vtsrc  vtune 50
ven   ensrc  0   pwl(0 0 {tenable} 0 {tenable+20p} {vsup})
ren   ensrc  en  50
vten  tesrc  0   0
rten  tesrc  test_en 50

.include $ROOT/spice/hanvoc.sp
xdut  vtune ibias en test_en clk_out clk_div vdd 0 hanvoc
cload clk_out 0 50f
cdiv  clk_div 0 10f

.include $ROOT/benches/held_bias.inc

* ------------------------------------------------------------------------------
* Runs, three tuning points at both ends of the supply range
* ------------------------------------------------------------------------------

* reset takes each new supply and clears the tuning input, which is set again
* after it. Figures are taken from 6 ns after enable; I2 of the replica's
* closed load, which takes va from the ring's servo, is read at the operating
* point, the dump's first point.
.control
set wr_singlescale
set wr_vecnames
save xdut.p4 xdut.n4 xdut.ysum xdut.yref xdut.xrep.oc xdut.xrep.vcm @n.xdut.xrep.xlc.xm2.nsg13_lv_pmos[ids]
let tstop = tenable + 16n

foreach vt 0.2 0.6 1.0
  foreach supply 1.08 1.32
    alterparam vsup = $supply
    reset
    alter vtun dc = $vt
    tran $&tmax $&tstop 0 $&tmax

    * bias settled at enable, or no waveform
    let servo_error_mv = abs(v(xdut.ysum)[0] - v(xdut.yref)[0]) * 1e3
    let cm_error_mv    = abs(v(xdut.xrep.oc)[0] - v(xdut.xrep.vcm)[0]) * 1e3
    echo "supply $supply at vtune $vt: servo error $&servo_error_mv mV, common-mode error $&cm_error_mv mV at enable"
    if servo_error_mv > 5 | cm_error_mv > 50
      echo "supply $supply at vtune $vt: the bias loops are not settled at enable, no waveform written"
    else
      let p4 = v(xdut.p4)
      let n4 = v(xdut.n4)
      let settle = time * 0 + tenable + 6n
      let i2 = abs(@n.xdut.xrep.xlc.xm2.nsg13_lv_pmos[ids])
      set dump = supply_{$vt}_{$supply}.dat
      wrdata $dump p4 n4 settle i2
    end
  end
end
.endc

.end
