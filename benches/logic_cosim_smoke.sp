* logic_cosim_smoke: test_counter_cosim under ngspice d_cosim (Icarus, ivlng)
*
* Run from the repository root after `make logic` (which builds
* build/logic/test_counter_cosim.vvp):
*   ngspice -b benches/logic_cosim_smoke.sp                  clk_div 625 MHz
*   ngspice -b -D fdiv=640e6 benches/logic_cosim_smoke.sp    clk_div 640 MHz
* (one frequency per run: a d_cosim instance cannot be rerun in one process)
*
* clk_div and ref_clk (100 MHz) come from PULSE sources with 20 ps edges
* through adc_bridge; rst_n is low until 3 ns, test_en high, win = 00
* (16 ref_clk cycles). Every XSPICE delay is set (they default to 1 ns).
* The first window after reset is discarded by design, so the code of the
* second window appears at about 410 ns; it is read at 480 ns.
* Expected: code = 25 at 625 MHz (f_ring 2.5 GHz), 25 or 26 at 640 MHz
* (f_ring 2.56 GHz, 25.6 counts), and done = 1.

.param vsup=1.2 tedge=20p

Vclk  clk_a 0 PULSE(0 {vsup} 0 {tedge} {tedge} 0.78n 1.6n)
Vref  ref_a 0 PULSE(0 {vsup} 0 {tedge} {tedge} {5n-tedge} 10n)
Vrst  rst_a 0 PWL(0 0 3n 0 {3n+tedge} {vsup})
Vten  ten_a 0 {vsup}
Vw1   w1_a  0 0
Vw0   w0_a  0 0

* analogue -> digital: threshold at mid supply, 1 ps delay
Aadc [clk_a ref_a rst_a ten_a w1_a w0_a] [clk_d ref_d rst_d ten_d w1_d w0_d] adc_mid
.model adc_mid adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* the logic: din = {clk_div, ref_clk, rst_n, test_en, win[1], win[0]},
* dout = {done, code[11:0]}, first node = MSB (see rtl/test_counter_cosim.sv)
Adut [clk_d ref_d rst_d ten_d w1_d w0_d]
+ [done_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] tc_icarus
.model tc_icarus d_cosim simulation="ivlng" sim_args=["build/logic/test_counter_cosim.vvp"]
+ delay=1p

* digital -> analogue, 20 ps edges
Adac [done_d c11_d c10_d c9_d c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [done c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] dac_sup
.model dac_sup dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p

.control
if $?fdiv
else
  set fdiv = 625e6
end
let per = 1 / $fdiv
let hw = per / 2 - 20p
alter @vclk[pulse] = [ 0 1.2 0 20p 20p $&hw $&per ]
echo "clk_div = $fdiv Hz, ref_clk = 100 MHz, win = 00"
tran 10p 500n

let code = 0
foreach b 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran vb find v(c$b) at=480n
  let code = code + (vb gt 0.6) * 2^$b
end
meas tran vdone find v(done) at=480n
let dn = vdone gt 0.6
meas tran t_done when v(done)=0.6 rise=1
echo "code = $&code"
echo "done = $&dn"
.endc
.end
