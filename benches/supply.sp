* supply: frequency shift from 1.08 V to 1.32 V at fixed tuning, against the
* mean of the two, and the shift of I2

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Each run starts from power-up at its own supply, with no operating point:
* supply and ibias ramp from 0 V with en low, and the ring is enabled once the
* vref filter and the bias loops have settled. vsup is the run's supply; a
* behavioural supply and enable gave time steps too small near enable.
.param tramp=20n
.param tenable=20u
.param vsup={vdd}
.csparam tenable={tenable}

vdd   vdd    0   pwl(0 0 {tramp} {vsup})
iref  vdd    ibias pwl(0 0 {tramp} 50u)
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

* ------------------------------------------------------------------------------
* Runs, three tuning points at both ends of the supply range
* ------------------------------------------------------------------------------

* reset takes each new supply and clears the tuning input, which is set again
* after it. Steps up to 50 ns while the ring is held; truncation error sets the
* step once it runs. Figures are taken from 6 ns after enable.
.control
set wr_singlescale
set wr_vecnames
save xdut.p4 xdut.n4 xdut.ysum xdut.yref @n.xdut.xrep.xlc.xm2.nsg13_lv_pmos[ids]
let tstop = tenable + 16n
let tsave = tenable - 10n

foreach vt 0.2 0.6 1.0
  foreach supply 1.08 1.32
    alterparam vsup = $supply
    reset
    alter vtun dc = $vt
    tran 10p $&tstop $&tsave 50n uic
    meas tran ysum_at find v(xdut.ysum) at=$&tenable
    meas tran yref_at find v(xdut.yref) at=$&tenable
    let servo_error_mv = abs(ysum_at - yref_at) * 1e3
    echo "supply $supply at vtune $vt: servo error $&servo_error_mv mV at enable"

    * I2 of the replica's closed load, which takes va from the ring's servo;
    * the post script reads it at the first saved point, 10 ns before enable
    let p4 = v(xdut.p4)
    let n4 = v(xdut.n4)
    let settle = time * 0 + tenable + 6n
    let i2 = abs(@n.xdut.xrep.xlc.xm2.nsg13_lv_pmos[ids])
    set dump = supply_{$vt}_{$supply}.dat
    wrdata $dump p4 n4 settle i2
  end
end
.endc

.end
