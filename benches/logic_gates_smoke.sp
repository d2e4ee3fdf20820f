* logic_gates_smoke: test_counter gate netlist on transistors (kit cells, tt, 1.2 V, 27 C)
*
* Run from the repository root after `make logic`:
*   ngspice -b benches/logic_gates_smoke.sp
* Needs PDK_ROOT in the environment (model, cell and OSDI paths use it).
*
* Stimulus: clk_div 625 MHz (f_ring 2.5 GHz), ref_clk 100 MHz, 20 ps edges,
* test_en high, win = 00, rst_n low until 2.5 ns. The transient starts with the
* reset asserted, so its operating point puts every flop in a known state;
* the currents come from the transient, not from the operating point.
* With these edges the ref_clk domain leaves reset at 13.5 ns, the window gate
* rises at 23.5 ns and reaches the counter two cclk (f_ring/16) edges later:
* the 12-bit counter reads 1 after the cclk edge at 38.7 ns and then counts
* one every 6.4 ns (2 at 45.1, 3 at 51.5, 4 at 57.9, 5 at 64.3 ns); it is
* read half a cclk period after each edge.
*
* Prints: counter values over time, toggles of the prescaler output and of
* counter bit 0, and idd_logic_ma = average supply current from 30 to 70 ns
* (everything but the end-of-window capture running).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/logic/test_counter_gates.sp

.param vsup=1.2 fdiv=625e6 fref=100e6 tedge=20p
.temp 27
.options klu noinit

Vdd   vdd  0 {vsup}
Vclk  clk  0 PULSE(0 {vsup} 0.3n {tedge} {tedge} {0.5/fdiv-tedge} {1/fdiv})
Vref  ref  0 PULSE(0 {vsup} 3.5n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
Vrst  rstn 0 PWL(0 0 2.5n 0 {2.5n+tedge} {vsup})
Vten  ten  0 {vsup}
Vw0   w0   0 0
Vw1   w1   0 0

Xdut clk ref rstn ten w0 w1
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 done vdd 0 test_counter_gates

* a little load on the outputs
Cc0 c0 0 5f
Cc1 c1 0 5f
Cc2 c2 0 5f
Cc3 c3 0 5f
Cc4 c4 0 5f
Cc5 c5 0 5f
Cc6 c6 0 5f
Cc7 c7 0 5f
Cc8 c8 0 5f
Cc9 c9 0 5f
Cc10 c10 0 5f
Cc11 c11 0 5f
Cdn done 0 5f

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
save v(clk) v(ref) v(rstn) v(done) v(c0) i(vdd)
+ v(xdut.cclk) v(xdut.gate) v(xdut.gs2) v(xdut.ref_rst_n) v(xdut.div_rst_n)
+ v(xdut.cnt_0) v(xdut.cnt_1) v(xdut.cnt_2) v(xdut.cnt_3) v(xdut.cnt_4) v(xdut.cnt_5)
+ v(xdut.cnt_6) v(xdut.cnt_7) v(xdut.cnt_8) v(xdut.cnt_9) v(xdut.cnt_10) v(xdut.cnt_11)
tran 20p 70n

* the 12-bit counter, read from its flops
foreach t 35.5n 41.9n 48.3n 54.7n 61.1n 67.5n
  let cnt = 0
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11
    meas tran vb find v(xdut.cnt_$b) at=$t
    let cnt = cnt + (vb gt 0.6) * 2^$b
  end
  echo "cnt at $t = $&cnt"
end

* toggles (rising edges) over the whole run
let hi = v(xdut.cclk) gt 0.6
let np = length(hi) - 1
let up = (hi[1,$&np] - hi[0,$&np - 1]) gt 0
let n_cclk = mean(up) * length(up)
let hi = v(xdut.cnt_0) gt 0.6
let up = (hi[1,$&np] - hi[0,$&np - 1]) gt 0
let n_cnt0 = mean(up) * length(up)
echo "cclk_rises = $&n_cclk"
echo "cnt0_rises = $&n_cnt0"

meas tran vdone find v(done) at=69n
let dn = vdone gt 0.6
echo "done = $&dn"
meas tran iavg avg i(vdd) from=30n to=70n
let idd_ma = -1000 * iavg
echo "idd_logic_ma = $&idd_ma"
.endc
.end
