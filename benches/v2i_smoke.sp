Hanvoc bias and V2I smoke bench
* ==============================================================================
* v2i_smoke.sp
* Bias and V2I sweep, bandwidth and noise
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include ../spice/bias.sp
.include ../spice/v2i.sp

* Sparse is named because .noise is not trusted under KLU.
.options num_threads=1 sparse
.temp 25

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

v_bias    vdd_bias  0 {vdd}
v_v2i     vdd_v2i   0 {vdd}
v_ext     vdd_ext   0 {vdd}
i_ibias   vdd_ext   ibias 50u

v_tune    tune_src  0 dc 0.6 ac 1
r_tune    tune_src  vtune 50

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

x_bias    ibias nbias pbias vref vcm vsw vdd_bias 0 bias
x_v2i     vtune vref nbias pbias itail vdd_v2i 0 v2i

* ------------------------------------------------------------------------------
* Ring tail load
* ------------------------------------------------------------------------------

* One measured tail, seven more as gate load and 200 fF for the replica gates.
x_tail    tail_d  itail 0 0 sg13_lv_nmos w=64u l=0.5u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u
v_tail    tail_d  0 0.3
x_load    load_d  itail 0 0 sg13_lv_nmos w=64u l=0.5u ng=8 m=7 as=14.56p ad=12.16p ps=83.64u pd=67.04u
v_load    load_d  0 0.3
c_load    itail   0 200f

.control
set noaskquit

* ------------------------------------------------------------------------------
* Tuning sweep
* ------------------------------------------------------------------------------

dc v_tune 0 1.08 0.01
let itail_ma = -i(v_tail)*1e3
let ibias_ua = -i(v_bias)*1e6
let iv2i_ua  = -i(v_v2i)*1e6

let i_zero      = 1e30
let i_low       = 1e30
let i_mid       = 1e30
let i_high      = 1e30
let i_top       = 1e30
let vref_v      = 1e30
let vcm_v       = 1e30
let vsw_v       = 1e30
let bias_idd_ua = 1e30
let v2i_idd_ua  = 1e30
meas dc i_zero      find itail_ma at=0
meas dc i_low       find itail_ma at=0.2
meas dc i_mid       find itail_ma at=0.6
meas dc i_high      find itail_ma at=1.0
meas dc i_top       find itail_ma at=1.08
meas dc vref_v      find v(vref)  at=0.6
meas dc vcm_v       find v(vcm)   at=0.6
meas dc vsw_v       find v(vsw)   at=0.6
meas dc bias_idd_ua find ibias_ua at=0.6
meas dc v2i_idd_ua  find iv2i_ua  at=0.6
if i_zero > 1e29 or i_low > 1e29 or i_mid > 1e29 or i_high > 1e29 or i_top > 1e29
  echo "error: tail current sweep incomplete"
  quit 1
end
if vref_v > 1e29 or vcm_v > 1e29 or vsw_v > 1e29 or bias_idd_ua > 1e29 or v2i_idd_ua > 1e29
  echo "error: bias levels not measured"
  quit 1
end

* Settling of each end, against the current at 0 V and at 1.08 V
let span            = i_top - i_zero
let floor_gap_pct   = 100*(i_low - i_zero)/span
let ceiling_gap_pct = 100*(i_top - i_high)/span

* A dip of 1e-3 of the steepest slope is taken as numerical noise.
let slope         = deriv(itail_ma)
let v2i_monotonic = 0
if vecmin(slope) > -1e-3*vecmax(slope)
  let v2i_monotonic = 1
end

echo "itail_low_ma = $&i_low"
echo "itail_mid_ma = $&i_mid"
echo "itail_high_ma = $&i_high"
echo "floor_gap_pct = $&floor_gap_pct"
echo "ceiling_gap_pct = $&ceiling_gap_pct"
echo "v2i_monotonic = $&v2i_monotonic"
echo "vref_v = $&vref_v"
echo "vcm_v = $&vcm_v"
echo "vsw_v = $&vsw_v"
echo "bias_idd_ua = $&bias_idd_ua"
echo "v2i_idd_ua = $&v2i_idd_ua"

* ------------------------------------------------------------------------------
* Bandwidth, vtune to ring tail current
* ------------------------------------------------------------------------------

* The 0.4 V point has the least current in the itail diode, so the slowest pole.
set bw_list = ( 0.4 0.6 0.8 )
set bw_min = 1e30
foreach point $bw_list
  alter v_tune dc = $point
  ac dec 20 1e4 1e10
  let gain_db  = db(i(v_tail))
  let gain_ref = 1e30
  let bw       = 1e30
  meas ac gain_ref find gain_db at=1e4
  let gain_3db = gain_ref - 3
  meas ac bw when gain_db=gain_3db fall=1
  if gain_ref > 1e29 or bw > 1e29
    echo "error: no bandwidth at vtune $point V"
    quit 1
  end
  echo "bandwidth at vtune $point V: $&bw Hz"
  if bw < $bw_min
    set bw_min = "$&bw"
  end
end
let v2i_bw_mhz = $bw_min/1e6
echo "v2i_bw_mhz = $&v2i_bw_mhz"

* ------------------------------------------------------------------------------
* Noise referred to vtune at the centre
* ------------------------------------------------------------------------------

* vn_ref is set again in the new plot, so a failed run leaves 1e30.
alter v_tune dc = 0.6
noise v(itail) v_tune lin 1 1e6 1e6
let vn_ref = 1e30
let vn_ref = mean(inoise_spectrum)
if vn_ref > 1e29
  echo "error: noise not measured"
  quit 1
end
let v2i_vn_1mhz_nv = vn_ref*1e9
echo "v2i_vn_1mhz_nv = $&v2i_vn_1mhz_nv"

quit 0
.endc

.end
