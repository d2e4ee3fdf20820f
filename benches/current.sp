* current: supply current at the top of the tuning range, test mode running

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Hold phase and ring phase as in the tune bench: the run starts from the
* operating point with en low and the logic in reset, and the maximum step is
* a hundredth of the period at 5 GHz once en rises.
.param tenable=0.2n
.param tmax=2p
.csparam tenable={tenable}
.csparam tmax={tmax}

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
vtun  vtsrc  0   1.0
rtun  vtsrc  vtune 50
ven   ensrc  0   pwl(0 0 {tenable} 0 {tenable+20p} {vdd})
ren   ensrc  en  50
vten  tesrc  0   {vdd}
rten  tesrc  test_en 50

.include $ROOT/spice/hanvoc.sp
xdut  vtune ibias en test_en clk_out clk_div vdd 0 hanvoc
cload clk_out 0 50f

.include $ROOT/benches/held_bias.inc

* tester inputs of the logic, 50 ohm and 20 ps edges
vref  refsrc 0   pulse(0 {vdd} {tenable+3.5n} 20p 20p 4.98n 10n)
rref  refsrc ref_clk 50
vrst  rstsrc 0   pwl(0 0 {tenable+2.5n} 0 {tenable+2.52n} {vdd})
rrst  rstsrc rst_n 50
vwin  winsrc 0   0
rwin  winsrc win 50

* logic as the kit's gates on transistors, from the same supply
xlog  clk_div ref_clk rst_n test_en win win
+     c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 done vdd 0 test_counter_gates


* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save vdd#branch xlog.cclk
let tstop = tenable + 30n
let tfrom = tenable + 10n
tran $&tmax $&tstop 0 $&tmax
meas tran idd avg vdd#branch from=$&tfrom to=$&tstop
meas tran prescaled when v(xlog.cclk) = 0.6 rise=3 from=$&tenable
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
.endc

.end
