* ==============================================================================
* bias_ready.sp
* Bias ready latch and ring enable gate
* ==============================================================================

.subckt bias_ready oc vcm ysum yref en ring_en nbias pbias vdd vss

* ------------------------------------------------------------------------------
* Window on oc - vcm
* ------------------------------------------------------------------------------

* c1 is high while the oc side of the pair carries more than a sixth of its
* tail, c2 while the vcm side does, so both are high only while oc lies in a
* window around vcm. The window is also met in the dead state of the loops,
* hence the liveness term below.
XAT  at   nbias vss  vss  sg13_lv_nmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 6 uA, an eighth of the nbias unit
XA1  a1   oc    at   vss  sg13_lv_nmos w=2u   l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 um2, a light load on oc
XA2  a2   vcm   at   vss  sg13_lv_nmos w=2u   l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XA1
XAD1 a1   a1    vdd  vdd  sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror input, oc side
XAD2 a2   a2    vdd  vdd  sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; mirror input, vcm side
XAC1 c1   a1    vdd  vdd  sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:1 copy of the oc side
XAC2 c2   a2    vdd  vdd  sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:1 copy of the vcm side
XAS1 c1   nbias vss  vss  sg13_lv_nmos w=0.5u l=6u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1 uA, sets the window edge
XAS2 c2   nbias vss  vss  sg13_lv_nmos w=0.5u l=6u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches XAS1

* ------------------------------------------------------------------------------
* Window on ysum - yref
* ------------------------------------------------------------------------------

* PMOS pair, because ysum sits 0.05 V to 0.35 V above vss, in a well tied to
* its sources for headroom at the floor. c3 is high while the ysum side
* carries less than 0.6 of the tail, c4 while the yref side does.
XBT  bt   pbias vdd  vdd  sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 6 uA, an eighth of the pbias unit
XB1  b1   ysum  bt   bt   sg13_lv_pmos w=8u   l=1u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; weak inversion, window near 14 mV
XB2  b2   yref  bt   bt   sg13_lv_pmos w=8u   l=1u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches XB1
XBD1 b1   b1    vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; low Vgs, keeps the pair saturated
XBD2 b2   b2    vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XBD1
XBC1 c3   b1    vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 copy of the ysum side
XBC2 c4   b2    vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1:1 copy of the yref side
XBS1 c3   pbias vdd  vdd  sg13_lv_pmos w=0.6u l=1u    ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u ; 3.8 uA, 0.6 of the tail
XBS2 c4   pbias vdd  vdd  sg13_lv_pmos w=0.6u l=1u    ng=1 as=0.2p  ad=0.2p  ps=1.88u pd=1.88u ; matches XBS1

* ------------------------------------------------------------------------------
* Liveness: yref above its floor
* ------------------------------------------------------------------------------

* Both windows are also met in the dead state of the loops, where ysum and
* yref sit near 1 mV and oc near vcm (design note 9.6). alive is high only
* while yref lies above vfl, about 15 mV, against 35 mV to 40 mV at the floor
* of tuning at every corner run. The pair's vfl side is copied into c5 and
* compared there with one unit, and c5 against the same unit in a second
* stage whose device matches the pair's loads, so that both stages switch
* where the pair is balanced. Each stage reads dead when it lacks headroom
* or current: a starved pair leaves c5 high and c6 low, and the weak pull
* holds c6 low while the bias lines carry nothing.
XVF  vfl  pbias vdd  vdd  sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit, 6 uA
XRF  vfl  vss   vss  rppd w=1u l=9u b=0                                                       ; about 2.5 kohm, 15 mV at one unit
XLT1 lt   pbias vdd  vdd  sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; tail of two units
XLT2 lt   pbias vdd  vdd  sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XLT1
XL1  l1   yref  lt   lt   sg13_lv_pmos w=8u   l=1u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 8 um2, offset sigma near 2 mV
XL2  l2   vfl   lt   lt   sg13_lv_pmos w=8u   l=1u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; matches XL1
XLD1 l1   l1    vss  vss  sg13_lv_nmos w=4u   l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; long, for output resistance
XLD2 l2   l2    vss  vss  sg13_lv_nmos w=4u   l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XLD1
XLC2 c5   l2    vss  vss  sg13_lv_nmos w=4u   l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 1:1 copy of the vfl side
XLS  c5   pbias vdd  vdd  sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit, half the tail; narrower would not scale
XQ1  c6   c5    vss  vss  sg13_lv_nmos w=4u   l=2u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches XLD1, switches at the balanced c5
XQS  c6   pbias vdd  vdd  sg13_lv_pmos w=1u   l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit
XLP  c6   vdd   vss  vss  sg13_lv_nmos w=0.15u l=20u  ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u ; weak pull, dead without bias

* c6 is high while alive; alive feeds the gate and dead clears the latch,
* so that the latch cannot power up set or stay set through a dip that
* kills the loops
XAP  aliveb c6  vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; slow input, long channel
XAN  aliveb c6  vss  vss  sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XAP
XA3P alive aliveb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum
XA3N alive aliveb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XA3P

* ------------------------------------------------------------------------------
* Both windows met
* ------------------------------------------------------------------------------

* g is low only while c1 to c4 and alive are all high
XGP1 g    c1    vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow inputs
XGP2 g    c2    vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XGP1
XGP3 g    c3    vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XGP1
XGP4 g    c4    vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XGP1
XGP5 g    alive vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XGP1
XGN1 g    c1    g1   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; five in series against one PMOS
XGN2 g1   c2    g2   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XGN1
XGN3 g2   c3    g3   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XGN1
XGN4 g3   c4    g4   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XGN1
XGN5 g4   alive vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as XGN1

* ------------------------------------------------------------------------------
* Filter and latch
* ------------------------------------------------------------------------------

* While g is low, f charges from a small current and crosses the inverter
* after the filter time, about 15 ns; a break of g empties it at once. Once
* ready, the keeper holds f at vdd and the discharge path opens, so that the
* ring's own start cannot take the enable back. While the liveness term reads
* dead, the clear holds f at vss, so the latch cannot come up set with the
* supply and is cleared by a dip that kills the loops.
XFI  fs   pbias vdd  vdd  sg13_lv_pmos w=0.5u l=4u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 0.8 uA, a sixty-fourth of the pbias unit
XFS  f    g     fs   vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; charge switch
XFD  f    g     fd   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; discharge switch
XFL  fd   rdyb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opens the discharge once ready
XFK  f    rdyb  vdd  vdd  sg13_lv_pmos w=0.5u l=1u    ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak keeper, closes the latch
XFC  f    aliveb vss  vss  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clear, beats the keeper
XCF  f    vss   cap_cmim w=3u l=3u                                                            ; 14 fF, sets the filter time

* slow input, so long channels keep the crossing current small
XI1P rdyb f     vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; first inverter
XI1N rdyb f     vss  vss  sg13_lv_nmos w=0.5u l=0.5u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XI1P
XI2P rdy  rdyb  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the enable gate
XI2N rdy  rdyb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XI2P

* ------------------------------------------------------------------------------
* Enable gate
* ------------------------------------------------------------------------------

* ring_en drives stage 1's run switch, hold pair, short and kick, about
* 0.1 pF; its edge must be well inside the 0.3 ns kick
XE1P enb  en    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; nand of en and rdy
XE2P enb  rdy   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XE1P
XE1N enb  en    e1   vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XE1P
XE2N e1   rdy   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XE1P
XEOP ring_en enb vdd vdd  sg13_lv_pmos w=12u  l=0.13u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u ; about 40 ps into 0.1 pF
XEON ring_en enb vss vss  sg13_lv_nmos w=6u   l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; as XEOP

* wire estimates
cw_at   at   vss 1f
cw_a1   a1   vss 1f
cw_a2   a2   vss 1f
cw_c1   c1   vss 2f
cw_c2   c2   vss 2f
cw_bt   bt   vss 1f
cw_b1   b1   vss 1f
cw_b2   b2   vss 1f
cw_c3   c3   vss 2f
cw_c4   c4   vss 2f
cw_g    g    vss 2f
cw_g1   g1   vss 1f
cw_g2   g2   vss 1f
cw_g3   g3   vss 1f
cw_g4   g4   vss 1f
cw_vfl  vfl  vss 1f
cw_lt   lt   vss 1f
cw_l1   l1   vss 1f
cw_l2   l2   vss 1f
cw_c5   c5   vss 2f
cw_c6   c6   vss 2f
cw_alive alive vss 2f
cw_alvb aliveb vss 2f
cw_fs   fs   vss 1f
cw_f    f    vss 2f
cw_fd   fd   vss 1f
cw_rdyb rdyb vss 2f
cw_rdy  rdy  vss 3f
cw_enb  enb  vss 3f
cw_e1   e1   vss 1f

.ends bias_ready
