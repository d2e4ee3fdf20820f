* powerup: supply ramp from 0 V with no initial conditions

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4
.param vdd=1.2

* supply and bias current ramp together, as on a tester
vdd   vdd    0   pwl(0 0 200n {vdd})
iref  vdd    ibias pwl(0 0 200n 50u)
vtun  vtsrc  0   0.6
rtun  vtsrc  vtune 50
ven   en     0   0

xbias ibias nbias pbias vref vcm vsw vdd 0 bias
xv2i  vtune vref nbias pbias itail vdd 0 v2i
xrep  itail nbias pbias vcm vsw va va vb2 vb2 vbx vdd 0 replica
xcore en itail va vb2 vbx p1 n1 p2 n2 p3 n3 p4 n4 vdd 0 ring_core

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save vdd va vb2 xrep.oc xrep.ol xrep.oh vcm vsw
tran 1n 2u uic
meas tran oc_end find v(xrep.oc) at=2u
meas tran vcm_end find v(vcm) at=2u
meas tran diff_end find v(xrep.ol) at=2u
meas tran diffl_end find v(xrep.oh) at=2u
meas tran ref_end find v(vsw) at=2u
meas tran va_end find v(va) at=2u
meas tran vb2_end find v(vb2) at=2u
let cm_error_mv = abs(oc_end - vcm_end) * 1e3
let swing_error_mv = abs((diff_end - diffl_end) - (vcm_end - ref_end)) * 1e3
echo "cm_error_mv = $&cm_error_mv"
echo "swing_error_mv = $&swing_error_mv"
.endc

.end
