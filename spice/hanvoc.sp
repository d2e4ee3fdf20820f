* ==============================================================================
* hanvoc.sp
* Top level: bias, tuning, ring, buffers and divider
* ==============================================================================

.subckt hanvoc vtune ibias en test_en clk_out clk_div vdd vss

* ------------------------------------------------------------------------------
* Bias and tuning
* ------------------------------------------------------------------------------

XBIAS ibias nbias pbias vref vdd vss bias
XV2I  vtune vref nbias pbias yref ix vdd vss v2i
XSRV  ysum yref ix va va vbx pbias vdd vss va_servo
XREP  tailg tl tl va vb2 vb2 vbx nbias pbias vdd vss replica

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

XCORE en tailg va vb2 vbx ysum p1 n1 p2 n2 p3 n3 p4 n4 vdd vss ring_core

* ------------------------------------------------------------------------------
* Clock output
* ------------------------------------------------------------------------------

* The c2c's duty loop oscillates by itself with no input, so its bias is
* switched off with en and clk_out then rests high. The bias has a diode of
* its own: switching the c2c's mirrors onto nbias at enable dipped nbias by
* 0.12 V, and the replica loops that hang from it stopped the ring.
XENI enb   en    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XENP enb   en    vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XEBS nbout pbias vdd   vdd sg13_lv_pmos w=8u l=1u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XEBD nbout nbout vss   vss sg13_lv_nmos w=4u l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XESG nbout enb   vss   vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XOUT p4 n4 clk_out nbout vdd vss c2c

* ------------------------------------------------------------------------------
* Test-mode divider, powered by test_en while the ring runs
* ------------------------------------------------------------------------------

* dvn = not (test_en and en) holds the divider bias off, because with the
* ring held the divider's c2c would oscillate by itself and clock the logic
XTNA dvn   test_en dvm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTNB dvm   en      vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTPA dvn   test_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTPB dvn   en      vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTBS nbdiv pbias vdd   vdd sg13_lv_pmos w=8u l=1u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XTBD nbdiv nbdiv vss   vss sg13_lv_nmos w=4u l=1u    ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTSG nbdiv dvn   vss   vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

XDIV p2 n2 dq dqn nbdiv vdd vss div4
XDOUT dq dqn clk_div nbdiv vdd vss c2c

* ------------------------------------------------------------------------------
* Dummy loads
* ------------------------------------------------------------------------------

* Gate area of the divider's input (3u a side), held in inversion, on stages 1
* and 3, and 1u topping up the output buffer's 2u on stage 4, so that all four
* stages carry the same load.
XDM1P vss p1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XDM1N vss n1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XDM3P vss p3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XDM3N vss n3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XDM4P vss p4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDM4N vss n4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire estimates
cw_nbias nbias vss 20f
cw_pbias pbias vss 20f
cw_tailg tailg vss 160f
cw_yref  yref  vss 10f
cw_ysum  ysum  vss 20f
cw_va    va    vss 30f
cw_vb2   vb2   vss 30f
cw_vbx   vbx   vss 70f
cw_nbdiv nbdiv vss 10f
cw_enb   enb   vss 2f
cw_nbout nbout vss 10f
cw_dvn   dvn   vss 2f
cw_dvm   dvm   vss 1f
cw_dq    dq    vss 3f
cw_dqn   dqn   vss 3f

.ends hanvoc
