* ==============================================================================
* ring_core_osc.sp
* Ring core alone at fixed bias: frequency and swing
* ==============================================================================

.options num_threads=1 method=gear reltol=1e-4
.param vdd=1.2

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* Mid-tuning typical operating point of the replica. The tail reference is an
* 8-finger copy of the ring tail's fingers, so 75 uA here is 0.6 mA in each
* 64-finger tail; I_X is 3/8 of the tail current. ysum only feeds the va
* servo, so here it rests on a large capacitor.
.param itail_ref=75u
.param ix_ref=75u

vdd    vdd   0     {vdd}
itail  vdd   tailg {itail_ref}
xtail  tailg tailg 0   0   sg13_lv_nmos w=8u l=0.5u ng=8 as=1.67p ad=1.67p ps=12.34u pd=12.34u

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
meas tran t1 when diff=0 rise=10
meas tran t2 when diff=0 rise=20
meas tran dmax max diff from=10n to=16n
meas tran dmin min diff from=10n to=16n
meas tran tailg_v find v(tailg) at=16n
meas tran vbx_v   find v(vbx)   at=16n
let f_ghz = 10 / (t2 - t1) / 1e9
let swing_mv = (dmax - dmin) * 1000
echo "f_ghz = $&f_ghz"
echo "swing_mv = $&swing_mv"
.endc

.end
