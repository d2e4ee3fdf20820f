Hanvoc bias and V2I smoke bench
* ==============================================================================
* v2i_smoke.sp
* Bias and V2I tuning, supply, current and noise
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../spice/bias.sp
.include ../spice/v2i.sp

* KLU is left off because it breaks .noise.
.options num_threads=1
.temp 25

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

* ibias comes from its own supply, so i(v_vdd) is what bias and v2i draw.
v_vdd     vdd       0 1.2
v_ext     vdd_ext   0 1.2
i_ibias   vdd_ext   ibias 50u

v_tune    vtune     0 dc 0.6 ac 1

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

x_bias    ibias nbias pbias vref vdd 0 bias
x_v2i     vtune vref nbias pbias iout ix vdd 0 v2i

* ------------------------------------------------------------------------------
* Servo reference resistor
* ------------------------------------------------------------------------------

v_out     iout      load 0
xr_load   load      0    0 rppd w=2u l=24.6u b=0

* I_X bias input of the servo
xm_ix     ix ix 0 0 sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u

.control
set noaskquit

* ------------------------------------------------------------------------------
* Tuning sweep at each supply
* ------------------------------------------------------------------------------

* The sweep has a 5 mV step, so index 40, 120 and 200 are vtune 0.2, 0.6 and
* 1.0 V, and 240 is 1.2 V. Results go to the const plot, one entry a supply.
set supplies = ( 1.08 1.2 1.32 )
let i_low   = vector(3)
let i_mid   = vector(3)
let i_high  = vector(3)
let i_zero  = vector(3)
let i_top   = vector(3)
let idd_low = vector(3)
let idd_mid = vector(3)
let idd_hi  = vector(3)
let vref_v  = vector(3)
let mono    = vector(3)
let k       = 0
let r_load  = 0
let gain    = 0
foreach supply $supplies
  alter v_vdd dc = $supply
  alter v_ext dc = $supply
  dc v_tune 0 1.2 0.005
  let iout_ua = i(v_out)*1e6
  let idd_ua  = -i(v_vdd)*1e6
  if length(iout_ua) < 241
    echo "error: tuning sweep incomplete at $supply V"
    quit 1
  end
  let const.i_low[const.k]   = iout_ua[40]
  let const.i_mid[const.k]   = iout_ua[120]
  let const.i_high[const.k]  = iout_ua[200]
  let const.i_zero[const.k]  = iout_ua[0]
  let const.i_top[const.k]   = iout_ua[240]
  let const.idd_low[const.k] = idd_ua[40]
  let const.idd_mid[const.k] = idd_ua[120]
  let const.idd_hi[const.k]  = idd_ua[200]
  let const.vref_v[const.k]  = v(vref)[120]

* A dip of 1e-4 of the steepest slope is taken as numerical noise.
  let slope = deriv(iout_ua)
    let const.mono[const.k] = 1
  if vecmin(slope) < -1e-4*vecmax(slope)
    let const.mono[const.k] = 0
  end
  let const.k = const.k + 1
end
setplot const

echo
echo "I_out (uA)        vtune 0.2      vtune 0.6      vtune 1.0"
let i_low_0 = i_low[0]
let i_mid_0 = i_mid[0]
let i_high_0 = i_high[0]
echo "VDD 1.08 V        $&i_low_0    $&i_mid_0    $&i_high_0"
let i_low_1 = i_low[1]
let i_mid_1 = i_mid[1]
let i_high_1 = i_high[1]
echo "VDD 1.20 V        $&i_low_1    $&i_mid_1    $&i_high_1"
let i_low_2 = i_low[2]
let i_mid_2 = i_mid[2]
let i_high_2 = i_high[2]
echo "VDD 1.32 V        $&i_low_2    $&i_mid_2    $&i_high_2"

* ------------------------------------------------------------------------------
* Supply shift, ends and monotonicity
* ------------------------------------------------------------------------------

let shift_low_pct  = 100*(i_low[2] - i_low[0])/i_low[1]
let shift_mid_pct  = 100*(i_mid[2] - i_mid[0])/i_mid[1]
let shift_high_pct = 100*(i_high[2] - i_high[0])/i_high[1]
echo
echo "supply_shift_pct  $&shift_low_pct    $&shift_mid_pct    $&shift_high_pct"

* Floor gap against vtune 0 V and ceiling gap against vtune 1.2 V, per supply
let floor_gap_pct   = 100*(i_low - i_zero)/i_zero
let ceiling_gap_pct = 100*(i_top - i_high)/i_high
let floor_gap_pct_0 = floor_gap_pct[0]
let floor_gap_pct_1 = floor_gap_pct[1]
let floor_gap_pct_2 = floor_gap_pct[2]
echo "floor_gap_pct     $&floor_gap_pct_0    $&floor_gap_pct_1    $&floor_gap_pct_2"
let ceiling_gap_pct_0 = ceiling_gap_pct[0]
let ceiling_gap_pct_1 = ceiling_gap_pct[1]
let ceiling_gap_pct_2 = ceiling_gap_pct[2]
echo "ceiling_gap_pct   $&ceiling_gap_pct_0    $&ceiling_gap_pct_1    $&ceiling_gap_pct_2"
let v2i_monotonic = mono[0]*mono[1]*mono[2]
echo "v2i_monotonic = $&v2i_monotonic"

* ------------------------------------------------------------------------------
* Current drawn and vref
* ------------------------------------------------------------------------------

echo
echo "I_vdd (uA), bias and v2i with I_out, ibias not included"
let idd_low_0 = idd_low[0]
let idd_mid_0 = idd_mid[0]
let idd_hi_0 = idd_hi[0]
echo "VDD 1.08 V        $&idd_low_0    $&idd_mid_0    $&idd_hi_0"
let idd_low_1 = idd_low[1]
let idd_mid_1 = idd_mid[1]
let idd_hi_1 = idd_hi[1]
echo "VDD 1.20 V        $&idd_low_1    $&idd_mid_1    $&idd_hi_1"
let idd_low_2 = idd_low[2]
let idd_mid_2 = idd_mid[2]
let idd_hi_2 = idd_hi[2]
echo "VDD 1.32 V        $&idd_low_2    $&idd_mid_2    $&idd_hi_2"
let vref_shift_pct = 100*(vref_v[2] - vref_v[0])/vref_v[1]
echo
let vref_v_0 = vref_v[0]
let vref_v_1 = vref_v[1]
let vref_v_2 = vref_v[2]
echo "vref_v            $&vref_v_0    $&vref_v_1    $&vref_v_2"
echo "vref_shift_pct = $&vref_shift_pct"

* ------------------------------------------------------------------------------
* Noise referred to vtune at 1 MHz
* ------------------------------------------------------------------------------

* The load resistor's own thermal noise, referred through the same gain, is
* taken out in quadrature; what is left is bias and v2i.
alter v_vdd dc = 1.2
alter v_ext dc = 1.2
set noise_points = ( 0.2 0.6 1.0 )
foreach point $noise_points
  alter v_tune dc = $point
  op
  let const.r_load = v(load)/i(v_out)
  ac lin 1 1e6 1e6
  let const.gain = abs(v(iout))
  noise v(iout) v_tune lin 1 1e6 1e6
  let vn_total = 1e30
  let vn_total = mean(inoise_spectrum)
  if vn_total > 1e29
    echo "error: noise not measured at vtune $point V"
    quit 1
  end
  let vn_load = sqrt(4*1.380649e-23*298.15*const.r_load)/const.gain
  let vn_v2i  = sqrt(vn_total^2 - vn_load^2)
  let vn_total_nv = vn_total*1e9
  let vn_v2i_nv   = vn_v2i*1e9
  let gain_ua_v   = const.gain/const.r_load*1e6
  echo "vtune $point V: gain $&gain_ua_v uA/V, noise $&vn_total_nv nV/rtHz with load, $&vn_v2i_nv without"
end

quit 0
.endc

.end
