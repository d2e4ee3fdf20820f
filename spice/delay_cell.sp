* ==============================================================================
* delay_cell.sp
* Ring stage: NMOS pair with two CASFAI loads
* ==============================================================================

.subckt delay_cell inp inn outp outn tailg va vb2 vbx vdd vss

* input pair, gm/ID near 17 at typical
XMA outn inp tail vss sg13_lv_nmos w=32u l=0.13u ng=4 as=7.28p ad=7.28p ps=41.8u pd=41.8u
XMB outp inn tail vss sg13_lv_nmos w=32u l=0.13u ng=4 as=7.28p ad=7.28p ps=41.8u pd=41.8u

* tail, 1u fingers like the itail diode
XMT tail tailg vss vss sg13_lv_nmos w=64u l=0.5u ng=64 as=12.3p ad=12.3p ps=89.6u pd=89.6u

* loads
XLP outp xp xp va vb2 vbx vdd vss casfai
XLN outn xn xn va vb2 vbx vdd vss casfai

* differential loss at x, kills the inductive-side twin mode with no DC current
XRX xp xn vss rppd w=0.5u l=60u b=0

* wire estimates
cw_tail tail vss 3f

.ends delay_cell
