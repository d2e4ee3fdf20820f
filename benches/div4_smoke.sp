* Hanvoc div4 smoke bench
* ==============================================================================
* div4_smoke.sp
* Divide-by-4 and its c2c at the ring levels
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/cml_latch.sp
.include ../spice/div4.sp
.include ../spice/c2c.sp
.options num_threads=1
.temp 25

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

.param vdd    = 1.2
.param fin    = 2.5g
.param ringcm = 0.8
.param ringpk = 0.11
.csparam fin  = {fin}
.csparam vmid = {vdd / 2}

vsup    vdd    0      {vdd}
vdiv    vddiv  0      {vdd}

* bias reference: ideal 50 uA into the bias block's diode
ibias   0      nbias  50u
xbdiode nbias  nbias  0      0    sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ring stage 2, about 1 kohm per side
vringp  ringp  0      dc {ringcm} sin({ringcm} {ringpk} {fin} 0 0 0)
vringn  ringn  0      dc {ringcm} sin({ringcm} {ringpk} {fin} 0 0 180)
rringp  ringp  in     1k
rringn  ringn  inn    1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdiv    in     inn    div    divn   nbias  vddiv  0     div4
xc2c    div    divn   clk_div       nbias  vdd    0     c2c

* one flip-flop clock pin and a buffer
cload   clk_div 0     10f

* The flip-flops start from a defined state. Without it they leave the
* symmetric operating point only through numerical noise.
.ic v(xdiv.mid1)={vdd} v(xdiv.mid1n)={vdd-0.4} v(xdiv.half1)={vdd} v(xdiv.half1n)={vdd-0.4}
+   v(xdiv.mid2)={vdd} v(xdiv.mid2n)={vdd-0.4} v(div)={vdd} v(divn)={vdd-0.4}

.save v(in) v(inn) v(clk_div) i(vsup) i(vdiv)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
* The c2c's input coupling starts from the flip-flops' initial state and
* settles with a 10 ns time constant; counted before 30 ns it moves the
* output edges by up to a tenth of an input cycle.
let tsettle = 30n
let tstop   = tsettle + 56 / fin
let tmax    = 0.01 / fin
tran 1p $&tstop 0 $&tmax

* ten output cycles after settling
let tout1 = 0
let tout2 = 0
meas tran tout1 when v(clk_div)=$&vmid rise=1  from=$&tsettle
meas tran tout2 when v(clk_div)=$&vmid rise=11 from=$&tsettle
if tout2 <= tout1
  echo "div_ratio: fewer than ten output cycles"
  quit 1
end

* input cycles over the same interval
let vin   = v(in) - v(inn)
let above = vin gt 0
let count = length(above)
let edges = (above[1,count-1] - above[0,count-2]) gt 0.5
let tedge = time[1,count-1]
let inside = (tedge ge tout1) * (tedge lt tout2)
let ncycles = mean(edges * inside) * (count - 1)
let div_ratio = ncycles / 10
echo "div_ratio = $&div_ratio"

* share of each output cycle above mid supply
let vclk = v(clk_div)
let thigh = 0
let tfrom = tout1 - 1p
let cycle = 0
while cycle < 10
  let tup   = 0
  let tdown = 0
  meas tran tup   when vclk=$&vmid rise=1 from=$&tfrom
  meas tran tdown when vclk=$&vmid fall=1 from=$&tup
  if tdown <= tup
    echo "duty_pct: incomplete cycle"
    quit 1
  end
  let thigh = thigh + tdown - tup
  let tfrom = tdown
  let cycle = cycle + 1
end
let duty_pct = 100 * thigh / (tout2 - tout1)
echo "duty_pct = $&duty_pct"

let idd = 0
let idiv = 0
meas tran idd  avg i(vsup) from=$&tout1 to=$&tout2
meas tran idiv avg i(vdiv) from=$&tout1 to=$&tout2
if idd = 0
  echo "idd_div_ma: no supply current measured"
  quit 1
end
if idiv = 0
  echo "idd_div4_ma: no divider supply current measured"
  quit 1
end
let idd_div4_ma = -1000 * idiv
let idd_div_ma  = -1000 * (idd + idiv)
echo "idd_div4_ma = $&idd_div4_ma"
echo "idd_div_ma = $&idd_div_ma"
quit 0
.endc

.end
