* powerup: bias loops from the dead state after a supply ramp from 0 V

* ------------------------------------------------------------------------------
* Bench
* ------------------------------------------------------------------------------

.options num_threads=1 method=gear reltol=1e-4

* Supply and bias current ramp together, as on a tester. With uic every node
* starts at 0 V, so va is below M3's threshold and every replica output sits
* at vss: the dead state the start-up branch must leave.
vdd   vdd    0   pwl(0 0 200n {vdd})
iref  vdd    ibias pwl(0 0 200n 50u)
vtun  vtsrc  0   0.6
rtun  vtsrc  vtune 50
ven   en     0   0

xbias ibias nbias pbias vref vdd 0 bias
xv2i  vtune vref nbias pbias yref ix vdd 0 v2i
xsrv  ysum yref ix va va vbx pbias vdd 0 va_servo
xrep  tailg tl tl va vb2 vb2 vbx nbias pbias vdd 0 replica
xcore en tailg va vb2 vbx ysum p1 n1 p2 n2 p3 n3 p4 n4 vdd 0 ring_core

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
save vdd va vb2 ysum yref xrep.oc xrep.ol xrep.oh xrep.vcm xrep.swh xrep.swl
tran 1n 4u 0 5n uic
meas tran oc_end   find v(xrep.oc)  at=4u
meas tran vcm_end  find v(xrep.vcm) at=4u
meas tran ol_end   find v(xrep.ol)  at=4u
meas tran oh_end   find v(xrep.oh)  at=4u
meas tran swh_end  find v(xrep.swh) at=4u
meas tran swl_end  find v(xrep.swl) at=4u
meas tran ysum_end find v(ysum)     at=4u
meas tran yref_end find v(yref)     at=4u
let cm_error_mv    = abs(oc_end - vcm_end) * 1e3
let swing_error_mv = abs((ol_end - oh_end) - (swh_end - swl_end)) * 1e3
let servo_error_mv = abs(ysum_end - yref_end) * 1e3
echo "cm_error_mv = $&cm_error_mv"
echo "swing_error_mv = $&swing_error_mv"
echo "servo_error_mv = $&servo_error_mv"
.endc

.end
