* ==============================================================================
* delay_cell.sp
* Ring stage: NMOS pair with two CASFAI loads
* ==============================================================================

.subckt delay_cell inp inn outp outn tailg run hold va vb2 vbx ysum vdd vss

* input pair, gm/ID near 17 at typical
XMA outn inp src vss sg13_lv_nmos w=32u l=0.13u ng=4 as=7.28p ad=7.28p ps=41.8u pd=41.8u
XMB outp inn src vss sg13_lv_nmos w=32u l=0.13u ng=4 as=7.28p ad=7.28p ps=41.8u pd=41.8u

* run switch between the pair and its tail: with run low the pair has no
* current path, so the stage has no gain whatever its inputs do. Twice one
* side of the pair: about 12 ohm, 12 mV at 1 mA, headroom the tail needs at
* slow_1p08V_m40C.
XMS src run tail vss sg13_lv_nmos w=64u l=0.13u ng=8 as=13.6p ad=13.6p ps=83.4u pd=83.4u

* tail, 1u fingers like the itail diode; 128 of them for 0.11 V of Vdsat
* at slow_1p08V_m40C, where 64 left the stack 0.04 V short
XMT tail tailg vss vss sg13_lv_nmos w=128u l=0.5u ng=128 as=24.6p ad=24.6p ps=179.2u pd=179.2u

* hold pair: while run is low it carries the tail current to the two outputs
* in equal halves, whatever the inputs, so the loads keep their current and
* the tail node its voltage. Only stage 1's switches; the others tie run to
* vdd and hold to vss, so that every stage carries the same junctions.
XHP outp hold tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XHN outn hold tail vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u

* loads
XLP outp xp xp yp va vb2 vbx vdd vss casfai
XLN outn xn xn yn va vb2 vbx vdd vss casfai

* y averaging arms of the va servo, 20 kohm each. The eight arms of the ring
* are equal, so ysum is the mean of every y node and the 45 degree steps
* between the stages cancel there.
XRAP yp ysum vss rppd w=0.5u l=38u b=0
XRAN yn ysum vss rppd w=0.5u l=38u b=0

* differential loss at x, kills the inductive-side twin mode with no DC current
XRX xp xn vss rppd w=0.5u l=60u b=0

* wire loads of the drawn core's extraction
cw_tail tail vss 39f
cw_src  src  vss 38f

.ends delay_cell
