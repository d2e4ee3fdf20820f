* ==============================================================================
* ring_core.sp
* Four-stage CASFAI ring with enable and start kick
* ==============================================================================

.subckt ring_core en itail va vb2 vbx p1 n1 p2 n2 p3 n3 p4 n4 vdd vss

* ------------------------------------------------------------------------------
* Stages, crossed once at the return
* ------------------------------------------------------------------------------

X1 n4 p4 p1 n1 itail ts1 va vb2 vbx vdd vss delay_cell
X2 p1 n1 p2 n2 itail ts2 va vb2 vbx vdd vss delay_cell
X3 p2 n2 p3 n3 itail ts3 va vb2 vbx vdd vss delay_cell
X4 p3 n3 p4 n4 itail ts4 va vb2 vbx vdd vss delay_cell

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* Switches under the tails, so that itail and the replica never see the
* enable. 40 mV at 0.6 mA.
XS1 ts1 en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.64p ad=3.64p ps=21.8u pd=21.8u
XS2 ts2 en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.64p ad=3.64p ps=21.8u pd=21.8u
XS3 ts3 en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.64p ad=3.64p ps=21.8u pd=21.8u
XS4 ts4 en vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.64p ad=3.64p ps=21.8u pd=21.8u

XIN enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Start kick
* ------------------------------------------------------------------------------

* I_tail/2 out of p1 while disabled. The loads store it as M1 current, so
* releasing it at enable starts every run from the same unbalanced state.
XKS kick itail vss vss sg13_lv_nmos w=32u l=0.5u ng=8 as=6.68p ad=6.68p ps=39.3u pd=39.3u
XKR p1 enb kick vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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
cw_ts1   ts1   vss 2f
cw_ts2   ts2   vss 2f
cw_ts3   ts3   vss 2f
cw_ts4   ts4   vss 2f
cw_enb   enb   vss 2f

.ends ring_core
