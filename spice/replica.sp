* ==============================================================================
* replica.sp
* Load replica: swing loop on the tail line, common-mode loop on vb2
* ==============================================================================

* The amplifier outputs (tl_amp, vb2_amp) and the nodes they drive (tl_in,
* vb2) are separate ports so that a loop-gain probe can sit between them. The
* top level joins each pair.

.subckt replica tailg tl_amp tl_in va vb2_amp vb2 vbx nbias pbias vdd vss

* ------------------------------------------------------------------------------
* Replica loads, half scale, sinks copy the ring tail
* ------------------------------------------------------------------------------

* Each load sits on a copy of the ring's pair device, gate at the common mode,
* and of its run switch, at the ring's current density, so that each sink's
* drain sits where a ring tail's does. With the sinks' drains on the load
* outputs (0.87 V against the ring tails' 0.21 V at slow_1p08V_m40C) the ring
* carried 0.744 mA where the replica set 0.968 mA.

* closed load at I_tail/2 (32 of the ring tail's 128 fingers). Half scale
* rather than a quarter: in one of 30 mismatch seeds the quarter-scale
* replica set the tail so low that the ring held still at the floor.
XLC oc xc xc yc va vb2 vbx vdd vss casfai s=0.5
XPC oc  oc  pc  vss sg13_lv_nmos w=16u l=0.13u ng=2 as=3.64p ad=3.64p ps=20.9u pd=20.9u
XWC pc  vdd wc  vss sg13_lv_nmos w=16u l=0.13u ng=2 as=3.64p ad=3.64p ps=20.9u pd=20.9u
XSC wc tailg vss vss sg13_lv_nmos w=32u l=0.5u ng=32 as=6.4p ad=6.4p ps=46.8u pd=46.8u

* opened loads at 9 I_tail/16 and 7 I_tail/16, M1 gate held at xc, so each
* M2 carries I2 -+ I_tail/16 and their outputs differ by I_tail/8 times R_hf.
* At 5/8 and 3/8 the heavier load's M2 cut off at the floor of the tuning
* range and the loops fell into a relaxation cycle.
XLH oh xh xc yh va vb2 vbx vdd vss casfai s=0.5
XPH oh  oc  ph  vss sg13_lv_nmos w=18u l=0.13u ng=2 as=4.1p ad=4.1p ps=23.3u pd=23.3u
XWH ph  vdd wh  vss sg13_lv_nmos w=18u l=0.13u ng=2 as=4.1p ad=4.1p ps=23.3u pd=23.3u
XSH wh tailg vss vss sg13_lv_nmos w=36u l=0.5u ng=36 as=7.2p ad=7.2p ps=52.6u pd=52.6u
XLL ol xl xc yl va vb2 vbx vdd vss casfai s=0.5
XPL ol  oc  pl  vss sg13_lv_nmos w=14u l=0.13u ng=2 as=3.19p ad=3.19p ps=18.5u pd=18.5u
XWL pl  vdd wl  vss sg13_lv_nmos w=14u l=0.13u ng=2 as=3.19p ad=3.19p ps=18.5u pd=18.5u
XSL wl tailg vss vss sg13_lv_nmos w=28u l=0.5u ng=28 as=5.6p ad=5.6p ps=41u pd=41u

* ------------------------------------------------------------------------------
* Swing reference, ground-referenced near the output level
* ------------------------------------------------------------------------------

* 50 uA through a kit resistor string: swh - swl, 55 mV, is the opened-load
* step that gives about 0.4 V of ring swing
XSP  swh  pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRSW swh  swl  vss rppd w=1u l=5.6u b=0
XRSL swl  vss  vss rppd w=1u l=52u b=0

* ------------------------------------------------------------------------------
* Swing loop: the tail line falls while ol - oh exceeds swh - swl
* ------------------------------------------------------------------------------

* first stage, two NMOS pairs on one mirror, long enough for a gain near 60.
* The mirror is wide for a low source-gate drop, because tl_amp must sit
* well above the pair sources (0.4 V) and still turn XT2 on at 1.08 V.
XTA ta nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTB tb nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA1 d1 ol ta vss sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u
XA2 tl_amp oh ta vss sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u
XB1 d1 swl tb vss sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u
XB2 tl_amp swh tb vss sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u
XP1 d1 d1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.24p ad=2.4p ps=21.36u pd=10.6u
XP2 tl_amp d1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.24p ad=2.4p ps=21.36u pd=10.6u

* dominant pole of the loop
XCT tl_amp vdd cap_cmim w=45u l=45u

* second stage: PMOS into the tail diode, an eighth of a ring tail; wide, so
* that its gm per unit current, and the loop gain, stay high. XTL caps the
* ring tails at 2.2 mA: without a cap the loop could rail the tails, which
* starved every load's M3 of headroom and held the servo at vdd. The slow
* corners reach the cap at the top of the tuning range; at 1.2 mA the ring
* stopped there.
XTL tlim  pbias vdd vdd sg13_lv_pmos w=44u l=1u ng=4 as=10.0p ad=7.9p ps=56.8u pd=45.8u
XT2 tailg tl_in tlim vdd sg13_lv_pmos w=128u l=0.5u ng=16 as=25.3p ad=24.4p ps=148.6u pd=142.4u
XTD tailg tailg vss vss sg13_lv_nmos w=16u l=0.5u ng=16 as=3.34p ad=3.34p ps=24.6u pd=24.6u

* ------------------------------------------------------------------------------
* Common-mode reference: VDD less the headroom that M1 needs
* ------------------------------------------------------------------------------

* A source follower from xc, the closed load's M1 gate, puts vcm at VDD less
* M1's Vsg plus the follower's, which is near a threshold at this density:
* VDD - vcm follows M1's overdrive and not the supply, so M1 keeps its Vsd
* from 1.08 V to 1.32 V and the pair and tail take the rest. Referenced to
* ground instead, M1 took the whole supply change and ran in triode at
* 1.08 V. The follower's current comes from a narrow copy of M1 on xc, so it
* follows M1's current over tuning and temperature; from pbias, VDD - vcm grew
* by 0.03 V from the floor to the top of the tuning range and by more when
* hot. Same length as M1, body on its source.
XQB vcm  xc    vdd  vdd  sg13_lv_pmos w=1u   l=0.2u ng=1  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XQF vss  xc    vcm  vcm  sg13_lv_pmos w=120u l=0.2u ng=12 as=21.3p ad=21.3p ps=143.5u pd=143.5u

* ------------------------------------------------------------------------------
* Common-mode loop: vb2 holds oc at vcm, slow
* ------------------------------------------------------------------------------

* first stage, NMOS input because oc and vcm sit near 0.75 V
XTC tc nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1 d3 oc tc vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2 d4 vcm tc vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 d3 d3 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP4 d4 d3 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS second stage at the density of XP3, so that d4 balances at d3; it
* reaches vb2 near vss and near vdd alike
XC5 vb2_amp d4 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN5 vb2_amp nbias vss vss sg13_lv_nmos w=0.8u l=1u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u

* Miller compensation, keeps this loop a decade below the swing loop
XCM vb2_amp d4 cap_cmim w=45u l=45u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

* With va below M3's threshold every load is off and every replica output
* sits at vss, and the swing loop then raises the tail current, which holds
* them there. While oc is below one NMOS threshold XUD is off, XUL lifts sg,
* XUU pulls va up to about vdd - 0.6 V and XUH turns the tail current off;
* above it the branch lets go and XUH is fully off.
XUL sg  pbias vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUD sg  oc    vss vss sg13_lv_nmos w=2u   l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUU vdd sg    va  vss sg13_lv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUI sn  sg    vss vss sg13_lv_nmos w=1u   l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUN sn  pbias vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XUH tl_amp sn vdd vdd sg13_lv_pmos w=1u  l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
cw_oc  oc  vss 3f
cw_pc  pc  vss 2f
cw_ph  ph  vss 2f
cw_pl  pl  vss 2f
cw_wc  wc  vss 2f
cw_wh  wh  vss 2f
cw_wl  wl  vss 2f
cw_oh  oh  vss 3f
cw_ol  ol  vss 3f
cw_xc  xc  vss 3f
cw_yc  yc  vss 1f
cw_yh  yh  vss 1f
cw_yl  yl  vss 1f
cw_d1  d1  vss 1f
cw_d3  d3  vss 1f
cw_d4  d4  vss 1f
cw_ta  ta  vss 1f
cw_tb  tb  vss 1f
cw_tc  tc  vss 1f
cw_swh swh vss 2f
cw_swl swl vss 2f
cw_vcm vcm vss 3f
cw_sg  sg  vss 1f
cw_sn  sn  vss 1f
cw_tlim tlim vss 2f

.ends replica
