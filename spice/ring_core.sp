* ==============================================================================
* ring_core.sp
* Four-stage CASFAI ring with enable and start kick
* ==============================================================================

.subckt ring_core en tailg va vb2 vbx ysum p1 n1 p2 n2 p3 n3 p4 n4 vdd vss

* ------------------------------------------------------------------------------
* Stages, crossed once at the return
* ------------------------------------------------------------------------------

X1 n4 p4 p1 n1 tailg en  d1  va vb2 vbx ysum vdd vss delay_cell
X2 p1 n1 p2 n2 tailg vdd vss va vb2 vbx ysum vdd vss delay_cell
X3 p2 n2 p3 n3 tailg vdd vss va vb2 vbx ysum vdd vss delay_cell
X4 p3 n3 p4 n4 tailg vdd vss va vb2 vbx ysum vdd vss delay_cell

* ------------------------------------------------------------------------------
* Enable and start kick
* ------------------------------------------------------------------------------

* While disabled, stage 1's run switch is open, so its pair carries no
* current and has no gain, its hold pair (d1 high) carries the tail current to
* p1 and n1 in equal halves, and a PMOS shorts p1 to n1 against what the
* pair's gate-drain capacitance still passes from stage 4. The loads keep
* their current, so nothing that the replica sets moves at enable, and the
* loop is open, so the ring stops from any state. At enable the run switch
* closes, the short and the hold pair turn off, and a 0.3 ns pulse of I_tail/2
* out of p1 starts the ring from the same unbalanced state every time.
*
* Failures on the way to this (by-hand runs with en low after a supply ramp,
* typical): the PMOS short alone left the ring running at a smaller swing; a
* hold device that steered stage 1's tail current to vdd, and then a hold
* pair that steered it to the outputs, left the pair part of the current
* (their gates are at vdd, the pair's near 1 V), and the uncrossed ring kept
* running; switching stage 1's tail gate off held the ring, but at enable the
* 0.25 pF gate and the loads' current drew down itail, va and vbx so far that
* the kick died away in 3 of 10 samples.

* output short of stage 1; the outputs sit near 0.9 V, so a PMOS with its gate at 0 V
* 16 um, about 80 ohm: on the extracted core a 4 um short (0.3 kohm) left the
* held ring running at 0.4 V peak to peak, although the schematic stopped.
XSHT p1 en n1 vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.04p ad=2.72p ps=22.2u pd=17.4u

* inverted en (d1) and its delayed copy (d3, ends the kick); long
* channels set about 0.3 ns
XD1N d1 en vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD1P d1 en vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2N d2 d1 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD2P d2 d1 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3N d3 d2 vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3P d3 d2 vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

XKS kick tailg vss vss sg13_lv_nmos w=64u l=0.5u ng=64 as=12.3p ad=12.3p ps=89.6u pd=89.6u
XKA kicka d3 kick vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XKR p1 en kicka vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Wire loads of the drawn core's extraction (typ_1p20V_25C, every capacitor
* on the node summed), less the 5 fF that casfai puts on each output
cw_p1    p1    vss 45f
cw_n1    n1    vss 42f
cw_p2    p2    vss 40f
cw_n2    n2    vss 39f
cw_p3    p3    vss 40f
cw_n3    n3    vss 39f
cw_p4    p4    vss 43f
cw_n4    n4    vss 44f
cw_kick  kick  vss 13f
cw_d1    d1    vss 16f
cw_d2    d2    vss 8f
cw_d3    d3    vss 8f

.ends ring_core
