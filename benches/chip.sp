* chip: whole circuit with the test-mode logic under d_cosim

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Hold phase and ring phase as in the tune bench: the run starts from the
* operating point with en low and the logic in reset. The maximum step is
* 3 ps, a hundredth of the period at 3.3 GHz, above the ring at a tuning input
* of 0.6 V at every corner; the post script checks it against the period.
.param tenable=0.2n
.param tmax=3p
.csparam tenable={tenable}
.csparam tmax={tmax}

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
vtun  vtsrc  0   0.6
rtun  vtsrc  vtune 50
ven   ensrc  0   pwl(0 0 {tenable} 0 {tenable+20p} {vdd})
ren   ensrc  en  50
vten  tesrc  0   {vdd}
rten  tesrc  test_en 50

.include $ROOT/spice/hanvoc.sp
xdut  vtune ibias en test_en clk_out clk_div vdd 0 hanvoc
cload clk_out 0 50f

.include $ROOT/benches/held_bias.inc

* tester inputs of the logic, 50 ohm and 20 ps edges. ref_clk rises at
* 5 ns + k 10 ns and rst_n is released at 13 ns: the clear leaves the ref_clk
* domain on the second edge after the release, the first window (discarded
* by the logic) opens on the third, and the counted window opens about 200 ns
* after the release, once the ring has settled. done rises at 415 ns,
* 425 ns or 435 ns, by the ring's frequency and the phase of clk_div against
* ref_clk (an Icarus run of the logic alone, 2.0 GHz to 4.0 GHz and 31
* phases each: 435 ns at 2.8 GHz and below), so the code is read at 448 ns.
vref  refsrc 0   pulse(0 {vdd} 5n 20p 20p 4.98n 10n)
rref  refsrc ref_clk 50
vrst  rstsrc 0   pwl(0 0 13n 0 13.02n {vdd})
rrst  rstsrc rst_n 50
vwin  winsrc 0   0
rwin  winsrc win 50

* ------------------------------------------------------------------------------
* Test-mode logic under Icarus
* ------------------------------------------------------------------------------

* Bridge thresholds at mid supply; every XSPICE delay is set, because they
* default to 1 ns and clk_div has a 1.6 ns period.
aadc  [clk_div ref_clk rst_n test_en win win] [cd rf rs te w1 w0] adc_mid
.model adc_mid adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

alog  [cd rf rs te w1 w0]
+     [done_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] counter
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/test_counter_cosim.vvp"] delay=1p

adac  [done_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+     [done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dac_rail
.model dac_rail dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* the logic's input pins, kit gate load
cclk  clk_div 0 5f


* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save vdd xdut.p4 xdut.n4 clk_div done c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
let tstop = 450n
let tread = 448n
tran $&tmax $&tstop 0 $&tmax
let vhalf = mean(v(vdd)) / 2

* code read once it is valid
let code = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran level find v(c$bit) at=$&tread
  let code = code + (level gt vhalf) * 2^$bit
end
meas tran done_level find v(done) at=$&tread
let valid = done_level gt vhalf
echo "code = $&code"
echo "code_valid = $&valid"

let p4 = v(xdut.p4)
let n4 = v(xdut.n4)
let clkdiv = v(clk_div)
let settle = time * 0 + tenable + 100n
let half = time * 0 + vhalf
let codes = time * 0 + code
let window = time * 0 + 16
let ref = time * 0 + 100e6
wrdata chip.dat p4 n4 clkdiv settle half codes window ref
.endc

.end
