* ==============================================================================
* replica.sp
* Quarter-scale load replica with swing and common-mode loops
* ==============================================================================

* The amplifier outputs (va_amp, vb2_amp) and the lines they drive (va, vb2)
* are separate ports so that a loop-gain probe can sit between them. The top
* level joins each pair.

.subckt replica itail nbias pbias vcm vsw va_amp va vb2_amp vb2 vbx vdd vss

* ------------------------------------------------------------------------------
* Replica loads
* ------------------------------------------------------------------------------

* closed load at I_tail/2, quarter scale
XLC oc xc xc va vb2 vbx vdd vss casfai s=0.25
XSC oc itail vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u

* opened loads at 3 I_tail/4 and I_tail/4, M1 gate held at xc
XLH oh xh xc va vb2 vbx vdd vss casfai s=0.25
XSH oh itail vss vss sg13_lv_nmos w=12u l=0.5u ng=3 as=2.88p ad=2.88p ps=17.4u pd=17.4u
XLL ol xl xc va vb2 vbx vdd vss casfai s=0.25
XSL ol itail vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* I_X bias, 0.375 I_tail in each ring load
* ------------------------------------------------------------------------------

XSX vbx itail vss vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u
XDX vbx vbx vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Swing loop: va rises while ol - oh exceeds vcm - vsw
* Long input devices keep both pairs linear over the 0.14 V they compare.
* ------------------------------------------------------------------------------

XTA ta nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTB tb nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA1 d1 ol ta vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA2 va_amp oh ta vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1 d1 vsw tb vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2 va_amp vcm tb vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2 va_amp d1 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Power-up clamp: pulls va up while the closed output is still near ground,
* because the swing loop alone holds va at ground with every load off.
XSU va_amp oc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Common-mode loop: vb2 holds oc at vcm, slow
* ------------------------------------------------------------------------------

* first stage, NMOS input because oc and vcm sit near VDD
XTC tc nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1 d3 oc tc vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2 d4 vcm tc vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 d3 d3 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP4 d4 d3 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Second stage reaches vb2 near 0.1 V, which no NMOS-input first stage can.
* Its long input device keeps the first stage output above the pair tail.
XC5 vb2_amp d4 vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5 vb2_amp pbias vdd vdd sg13_lv_pmos w=1.6u l=1u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u

* Miller compensation, keeps this loop a decade below the swing loop
XCM vb2_amp d4 cap_cmim w=20u l=20u

* wire estimates
cw_oc  oc  vss 3f
cw_oh  oh  vss 3f
cw_ol  ol  vss 3f
cw_xc  xc  vss 3f
cw_d1  d1  vss 1f
cw_d3  d3  vss 1f
cw_d4  d4  vss 1f
cw_ta  ta  vss 1f
cw_tb  tb  vss 1f
cw_tc  tc  vss 1f

.ends replica
