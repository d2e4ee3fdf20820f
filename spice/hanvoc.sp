* ==============================================================================
* hanvoc.sp
* Top level: bias, tuning, ring, buffers and divider
* ==============================================================================

.subckt hanvoc vtune ibias en test_en clk_out clk_div vdd vss

* ------------------------------------------------------------------------------
* Bias and tuning
* ------------------------------------------------------------------------------

XBIAS ibias nbias pbias vref vcm vsw vdd vss bias
XV2I  vtune vref nbias pbias itail vdd vss v2i
XREP  itail nbias pbias vcm vsw va va vb2 vb2 vbx vdd vss replica

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------

XCORE en itail va vb2 vbx p1 n1 p2 n2 p3 n3 p4 n4 vdd vss ring_core

* ------------------------------------------------------------------------------
* Clock output
* ------------------------------------------------------------------------------

XOUT p4 n4 clk_out nbias vdd vss c2c

* ------------------------------------------------------------------------------
* Test-mode divider, powered by test_en
* ------------------------------------------------------------------------------

XTEI ten test_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTEP ten test_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTSN nbias test_en nbdiv vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTSP nbias ten nbdiv vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTSG nbdiv ten vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
cw_itail itail vss 30f
cw_va    va    vss 30f
cw_vb2   vb2   vss 30f
cw_vbx   vbx   vss 30f
cw_nbdiv nbdiv vss 10f
cw_ten   ten   vss 2f
cw_dq    dq    vss 3f
cw_dqn   dqn   vss 3f

.ends hanvoc
