* ==============================================================================
* delay_cell.sp
* Ring stage: NMOS pair with two CASFAI loads
* ==============================================================================

.subckt delay_cell inp inn outp outn tailg tsrc va vb2 vbx vdd vss

* input pair, wide for gm/ID near 19 at typical
XMA outn inp tail vss sg13_lv_nmos w=48u l=0.13u ng=4 as=10.9p ad=10.9p ps=61.8u pd=61.8u
XMB outp inn tail vss sg13_lv_nmos w=48u l=0.13u ng=4 as=10.9p ad=10.9p ps=61.8u pd=61.8u

* tail, sixteen units of w=4u l=0.5u, source through the enable switch
XMT tail tailg tsrc vss sg13_lv_nmos w=64u l=0.5u ng=8 as=13.4p ad=13.4p ps=75.3u pd=75.3u

* loads
XLP outp xp xp va vb2 vbx vdd vss casfai
XLN outn xn xn va vb2 vbx vdd vss casfai

* differential loss at x, kills the inductive-side twin mode with no DC current
XRX xp xn vss rppd w=0.5u l=60u b=0

* wire estimates
cw_tail tail vss 3f

.ends delay_cell
