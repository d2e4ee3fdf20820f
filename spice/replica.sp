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
XSC oc itail vss vss sg13_lv_nmos w=8u l=0.5u ng=8 as=1.67p ad=1.67p ps=12.3u pd=12.3u

* opened loads at 9 I_tail/16 and 7 I_tail/16, M1 gate held at xc. The small
* step between them keeps both M2 on at every tuning current.
XLH oh xh xc va vb2 vbx vdd vss casfai s=0.25
XSH oh itail vss vss sg13_lv_nmos w=9u l=0.5u ng=9 as=1.86p ad=1.86p ps=13.7u pd=13.7u
XLL ol xl xc va vb2 vbx vdd vss casfai s=0.25
XSL ol itail vss vss sg13_lv_nmos w=7u l=0.5u ng=7 as=1.48p ad=1.48p ps=11u pd=11u

* ------------------------------------------------------------------------------
* I_X bias, 0.375 I_tail in each ring load
* ------------------------------------------------------------------------------

XSX vbx itail vss vss sg13_lv_nmos w=8u l=0.5u ng=8 as=1.67p ad=1.67p ps=12.3u pd=12.3u
XDX vbx vbx vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Swing loop: va rises while ol - oh exceeds vcm - vsw (43 mV)
* The reference is only 43 mV, so every device is large for matching and
* long for linearity.
* ------------------------------------------------------------------------------

XTA ta nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTB tb nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA1 d1 ol ta vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA2 va_amp oh ta vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB1 d1 vsw tb vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB2 va_amp vcm tb vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1 d1 d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u
XP2 va_amp d1 vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u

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

* PMOS second stage, because the first stage output never falls below the pair
* tail, which sits high at 1.32 V. It reaches vb2 near 0.1 V and VDD alike, and
* it runs at the current density of XP3 so that d4 balances at d3.
XC5 vb2_amp d4 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN5 vb2_amp nbias vss vss sg13_lv_nmos w=0.8u l=1u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u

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
