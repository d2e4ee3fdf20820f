* ==============================================================================
* ring_core_osc.sp
* Ring core alone at fixed bias: frequency, swing and phase
* ==============================================================================

.options num_threads=1 method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Mid-tuning typical operating point of the replica. The tail reference is a
* 16-finger copy of the ring tail's fingers, so 75 uA here is 0.6 mA in each
* 128-finger tail; I_X is 3/8 of the tail current. ysum only feeds the va
* servo, so here it rests on a large capacitor.
.param itail_ref=75u
.param ix_ref=75u

vdd    vdd   0     {vdd}
itail  vdd   tailg {itail_ref}
xtail  tailg tailg 0   0   sg13_lv_nmos w=16u l=0.5u ng=16 as=3.34p ad=3.34p ps=24.6u pd=24.6u

ix     vbx   0     {ix_ref}
xmx    vbx   vbx   vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

vva    va    0     0.76
vvb2   vb2   0     0.17
cysum  ysum  0     10p

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

ven    en    0     pulse(0 {vdd} 1n 20p 20p 1 2)
xdut   en tailg va vb2 vbx ysum p1 n1 p2 n2 p3 n3 p4 n4 vdd 0 ring_core

.nodeset v(p1)={vdd-0.29} v(n1)={vdd-0.29} v(p2)={vdd-0.29} v(n2)={vdd-0.29}
.nodeset v(p3)={vdd-0.29} v(n3)={vdd-0.29} v(p4)={vdd-0.29} v(n4)={vdd-0.29}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
tran 2p 16n
let diff = v(p4) - v(n4)

* swing over the last window
meas tran dmax max diff from=10n to=16n
meas tran dmin min diff from=10n to=16n
let swing_mv = (dmax - dmin) * 1000
echo "swing_mv = $&swing_mv"

* Time four periods in the last window (down to 0.83 GHz). A ring that holds
* still there has no crossing: t_first then fails, keeps its preset 0, and the
* frequency is given as 0 GHz.
let t_first = 0
meas tran t_first when diff=0 rise=1 from=10n
if t_first > 0
  meas tran t_last when diff=0 rise=5 from=10n
  let f_ghz = 4 / (t_last - t_first) / 1e9
else
  let f_ghz = 0
end
echo "f_ghz = $&f_ghz"

* Phase from stage 3 to stage 4, 45 degrees in the ring's own mode. The
* return drawn uncrossed runs all four stages in phase, near 0 or 360.
if t_first > 0
  let d3 = v(p3) - v(n3)
  meas tran t_three when d3=0 rise=1 from=10n
  meas tran t_four when diff=0 rise=1 from=$&t_three
  let stage_phase_deg = 360 * (t_four - t_three) * f_ghz * 1e9
  echo "stage_phase_deg = $&stage_phase_deg"
end

meas tran tailg_v find v(tailg) at=16n
meas tran vbx_v   find v(vbx)   at=16n
.endc

.end
