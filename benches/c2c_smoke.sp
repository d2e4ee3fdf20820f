* Hanvoc c2c smoke bench
* ==============================================================================
* c2c_smoke.sp
* CML-to-CMOS converter at the ring levels into 50 fF
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/c2c.sp
.options num_threads=1 method=gear reltol=1e-4
.temp 25

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Ring stage 4: its common mode is set against ground, not against VDD.
* Swing is differential peak to peak, 0.3 V at the low end. Run fin at
* 0.3g, 1.1g, 2.5g, 4g and 5.3g to cover the ring and the divider copy.
.param vdd    = 1.2
.param fin    = 2.5g
.param ringcm = 0.8
.param swing  = 0.45
.csparam fin  = {fin}
.csparam vmid = {vdd / 2}

vsup    vdd    0      {vdd}

* bias reference: ideal 50 uA into the bias block's diode
ibias   0      nbias  50u
xbdiode nbias  nbias  0      0    sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ring stage 4, about 1 kohm per side; the ac part drives the sides in antiphase
vringp  ringp  0      dc {ringcm} ac 0.5     sin({ringcm} {swing / 4} {fin} 0 0 0)
vringn  ringn  0      dc {ringcm} ac 0.5 180 sin({ringcm} {swing / 4} {fin} 0 0 180)
rringp  ringp  inp    1k
rringn  ringn  inn    1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xc2c    inp    inn    clk_out nbias vdd    0      c2c
cload   clk_out 0     50f

.save v(ringp) v(inp) v(clk_out) i(vsup)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
* the duty loop settles in about 1 ns; three cycles at the lowest input
let tsettle = 3n
if tsettle < 3 / fin
  let tsettle = 3 / fin
end
let tstop   = tsettle + 14 / fin
let tmax    = 0.005 / fin
tran 1p $&tstop 0 $&tmax

* ten cycles after settling, from the 50 % crossings
let vclk  = v(clk_out)
let trise = 0
let tlast = 0
meas tran trise when vclk=$&vmid rise=1  from=$&tsettle
meas tran tlast when vclk=$&vmid rise=11 from=$&tsettle
if tlast <= trise
  echo "duty_pct: fewer than ten cycles"
  quit 1
end

let thigh = 0
let tfrom = tsettle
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
let duty_pct = 100 * thigh / (tlast - trise)
echo "duty_pct = $&duty_pct"

let idd = 0
meas tran idd avg i(vsup) from=$&trise to=$&tlast
if idd = 0
  echo "idd_c2c_ma: no supply current measured"
  quit 1
end
let idd_c2c_ma = -1000 * idd
echo "idd_c2c_ma = $&idd_c2c_ma"

* input capacitance per side, small signal at the balanced operating point
ac lin 1 $&fin $&fin
let yin    = (v(ringp) - v(inp)) / 1000 / v(inp)
let cin_ff = 1e15 * imag(yin) / (2 * pi * real(frequency))
echo "cin_ff = $&cin_ff"
quit 0
.endc

.end
