* ==============================================================================
* ring_core.sp
* Four-stage CASFAI ring with enable and start kick
* ==============================================================================

.subckt ring_core en itail va vb2 vbx p1 n1 p2 n2 p3 n3 p4 n4 vdd vss

* ------------------------------------------------------------------------------
* Stages, crossed once at the return
* ------------------------------------------------------------------------------

X1 n4 p4 p1 n1 itail va vb2 vbx vdd vss delay_cell
X2 p1 n1 p2 n2 itail va vb2 vbx vdd vss delay_cell
X3 p2 n2 p3 n3 itail va vb2 vbx vdd vss delay_cell
X4 p3 n3 p4 n4 itail va vb2 vbx vdd vss delay_cell

* ------------------------------------------------------------------------------
* Enable and start kick
* ------------------------------------------------------------------------------

* The tails stay on, so that the loads are settled at enable. While
* disabled the ring is biased but its first stage is shorted, so it
* holds still. The short is a PMOS, because an NMOS at the stage common mode
* would see only 0.3 V of gate drive. At enable the short opens and a 0.3 ns
* pulse of I_tail/2 out of p1 starts the ring in the same state every time.
XSHT p1 en n1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* delayed, inverted copy of en; long channels set about 0.3 ns
XD1N d1 en vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD1P d1 en vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2N d2 d1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD2P d2 d1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3N d3 d2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3P d3 d2 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XKS kick itail vss vss sg13_lv_nmos w=32u l=0.5u ng=32 as=6.23p ad=6.23p ps=45.5u pd=45.5u
XKA kicka d3 kick vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XKR p1 en kicka vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire estimates, ring nodes carry the return run
cw_p1    p1    vss 4f
cw_n1    n1    vss 4f
cw_p2    p2    vss 4f
cw_n2    n2    vss 4f
cw_p3    p3    vss 4f
cw_n3    n3    vss 4f
cw_p4    p4    vss 8f
cw_n4    n4    vss 8f
cw_kick  kick  vss 2f
cw_kicka kicka vss 1f
cw_d1    d1    vss 1f
cw_d2    d2    vss 1f
cw_d3    d3    vss 1f

.ends ring_core
