* chip: whole circuit with the test-mode logic under d_cosim

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4
.param vdd=1.2

vdd   vdd    0   {vdd}
iref  vdd    ibias 50u
vtun  vtsrc  0   0.6
rtun  vtsrc  vtune 50
ven   ensrc  0   pulse(0 {vdd} 1n 20p 20p 1 2)
ren   ensrc  en  50
vten  tesrc  0   {vdd}
rten  tesrc  test_en 50

xdut  vtune ibias en test_en clk_out clk_div vdd 0 hanvoc
cload clk_out 0 50f

* tester inputs of the logic, 50 ohm and 20 ps edges
vref  refsrc 0   pulse(0 {vdd} 0 20p 20p 4.98n 10n)
rref  refsrc ref_clk 50
vrst  rstsrc 0   pwl(0 0 3n 0 3.02n {vdd})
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

* Operating-point guesses: without them the whole-chip operating point fails
* on some mismatch samples and ngspice falls back to a transient.
.nodeset v(xdut.va)=0.7 v(xdut.vb2)=0.3 v(xdut.itail)=0.37 v(xdut.vbx)={vdd-0.85}
.nodeset v(xdut.p1)={vdd-0.29} v(xdut.n1)={vdd-0.29} v(xdut.p2)={vdd-0.29} v(xdut.n2)={vdd-0.29}
.nodeset v(xdut.p3)={vdd-0.29} v(xdut.n3)={vdd-0.29} v(xdut.p4)={vdd-0.29} v(xdut.n4)={vdd-0.29}
.nodeset v(xdut.xrep.oc)={vdd-0.29} v(xdut.xrep.oh)={vdd-0.3} v(xdut.xrep.ol)={vdd-0.28}
.nodeset v(xdut.xrep.xc)={vdd-0.55}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
save vdd xdut.p4 xdut.n4 clk_div done c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11
* 20 ps print step (5 ps before): 2.419 GHz and code 24 against 2.420 GHz and
* code 24 at typ_1p20V_25C
tran 20p 430n
let vhalf = mean(v(vdd)) / 2

* code read once it is valid
let code = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran level find v(c$bit) at=428n
  let code = code + (level gt vhalf) * 2^$bit
end
meas tran done_level find v(done) at=428n
let valid = done_level gt vhalf
echo "code = $&code"
echo "code_valid = $&valid"

let p4 = v(xdut.p4)
let n4 = v(xdut.n4)
let clkdiv = v(clk_div)
let settle = time * 0 + 100n
let half = time * 0 + vhalf
let codes = time * 0 + code
let window = time * 0 + 16
let ref = time * 0 + 100e6
wrdata chip.dat p4 n4 clkdiv settle half codes window ref
.endc

.end
