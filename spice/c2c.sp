* ==============================================================================
* c2c.sp
* CML-to-CMOS clock converter, 50 fF drive
* ==============================================================================

.subckt c2c inp inn out nbias vdd vss

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* 150 uA, three reference units
xptail  ptail  nbias  vss    vss  sg13_lv_nmos w=12u l=1u    ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* one 2 um gate per side is all the ring sees
xpre    prn    inp    ptail  vss  sg13_lv_nmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xpren   prp    inn    ptail  vss  sg13_lv_nmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* 4 kohm: gain near 2 at 3 GHz, output common mode VDD - 0.3 V
xrprp   vdd    prp    vss  rppd w=1u l=15.3u b=0
xrprn   vdd    prn    vss  rppd w=1u l=15.3u b=0

* ------------------------------------------------------------------------------
* Amplifier A, high output while inp is above inn
* ------------------------------------------------------------------------------

* 100 uA, two reference units
xtaila  taila  nbias  vss    vss  sg13_lv_nmos w=8u  l=1u    ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* 2 um pair, driven by the preamplifier
xina    mira   prp    taila  vss  sg13_lv_nmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xinna   a      prn    taila  vss  sg13_lv_nmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* 2 um mirror puts the diode level near the 0.62 V inverter threshold
xmira   mira   mira   vdd    vdd  sg13_lv_pmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xouta   a      mira   vdd    vdd  sg13_lv_pmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Amplifier B, the mirror image of A
* ------------------------------------------------------------------------------

* Path B carries the complement. Its duty error from the threshold offset is
* opposite to path A, so coupling the two paths cancels it.

xtailb  tailb  nbias  vss    vss  sg13_lv_nmos w=8u  l=1u    ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinb    mirb   prn    tailb  vss  sg13_lv_nmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xinnb   b      prp    tailb  vss  sg13_lv_nmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xmirb   mirb   mirb   vdd    vdd  sg13_lv_pmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xoutb   b      mirb   vdd    vdd  sg13_lv_pmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* First inverters
* ------------------------------------------------------------------------------

* smallest load on the amplifier outputs
xinv1an a1     a      vss    vss  sg13_lv_nmos w=1u  l=0.13u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xinv1ap a1     a      vdd    vdd  sg13_lv_pmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xinv1bn b1     b      vss    vss  sg13_lv_nmos w=1u  l=0.13u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xinv1bp b1     b      vdd    vdd  sg13_lv_pmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* A third of the first inverters: stronger coupling here latches the paths
* while the amplifier swing is still small.
xcpl1an b1     a1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcpl1ap b1     a1     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u     as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcpl1bn a1     b1     vss    vss  sg13_lv_nmos w=0.3u l=0.13u     as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcpl1bp a1     b1     vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u     as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ------------------------------------------------------------------------------
* Second inverters
* ------------------------------------------------------------------------------

* fanout of two from the first inverters
xinv2an a2     a1     vss    vss  sg13_lv_nmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xinv2ap a2     a1     vdd    vdd  sg13_lv_pmos w=4u  l=0.13u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xinv2bn b2     b1     vss    vss  sg13_lv_nmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xinv2bp b2     b1     vdd    vdd  sg13_lv_pmos w=4u  l=0.13u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* half the second inverters: the main edge averaging between the paths
xcpl2an b2     a2     vss    vss  sg13_lv_nmos w=1u  l=0.13u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcpl2ap b2     a2     vdd    vdd  sg13_lv_pmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xcpl2bn a2     b2     vss    vss  sg13_lv_nmos w=1u  l=0.13u      as=0.34p ad=0.34p ps=2.68u  pd=2.68u
xcpl2bp a2     b2     vdd    vdd  sg13_lv_pmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

* b2 is low while inp is above inn, so out follows inp
* 6/12 um keeps full swing into 50 fF at 3 GHz
xdrvn   out    b2     vss    vss  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdrvp   out    b2     vdd    vdd  sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* equal load on a2, so both paths keep the same delay
xdumn   spare  a2     vss    vss  sg13_lv_nmos w=6u  l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xdump   spare  a2     vdd    vdd  sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

cw_ptail  ptail  vss  0.5f  $ wire estimate
cw_prp    prp    vss  1f    $ wire estimate
cw_prn    prn    vss  1f    $ wire estimate
cw_taila  taila  vss  0.5f  $ wire estimate
cw_tailb  tailb  vss  0.5f  $ wire estimate
cw_mira   mira   vss  0.5f  $ wire estimate
cw_mirb   mirb   vss  0.5f  $ wire estimate
cw_a      a      vss  1f    $ wire estimate
cw_b      b      vss  1f    $ wire estimate
cw_a1     a1     vss  1f    $ wire estimate
cw_b1     b1     vss  1f    $ wire estimate
cw_a2     a2     vss  1f    $ wire estimate
cw_b2     b2     vss  1f    $ wire estimate
cw_spare  spare  vss  1f    $ wire estimate

.ends c2c
