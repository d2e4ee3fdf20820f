* ==============================================================================
* div4.sp
* Static CML divide-by-4 with clock buffers
* ==============================================================================

.subckt div4 in inn out outn nbias vdd vss

* ------------------------------------------------------------------------------
* Input clock buffer
* ------------------------------------------------------------------------------

* The ring's 0.2 V differential amplitude is too small to steer the latch
* tails, so it is amplified and shifted down to VDD - 0.3 V first.

* 200 uA, four reference units
xbtail  btail  nbias  vss    vss  sg13_lv_nmos w=16u l=1u    ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* 3 um keeps the ring load near 7 fF per side
xbin    ckn    in     btail  vss  sg13_lv_nmos w=3u  l=0.13u      as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xbinn   ck     inn    btail  vss  sg13_lv_nmos w=3u  l=0.13u      as=1.02p ad=1.02p ps=6.68u  pd=6.68u

* 3 kohm: 0.6 V full swing, output common mode VDD - 0.3 V
xrck    vdd    ck     vss  rppd w=1u l=11.5u b=0
xrckn   vdd    ckn    vss  rppd w=1u l=11.5u b=0

* ------------------------------------------------------------------------------
* First flip-flop
* ------------------------------------------------------------------------------

xmaster1  half1n  half1   ck     ckn    mid1   mid1n   nbias vdd vss cml_latch
xslave1   mid1    mid1n   ckn    ck     half1  half1n  nbias vdd vss cml_latch

* ------------------------------------------------------------------------------
* Second-stage clock buffer
* ------------------------------------------------------------------------------

* The second flip-flop cannot take its clock at the latch output level,
* because its clock pair would sit in triode. This stage shifts the clock to
* VDD - 0.3 V and keeps the load on the first flip-flop small.

* 100 uA, two reference units
xmtail  mtail  nbias  vss    vss  sg13_lv_nmos w=8u  l=1u    ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* small input pair, driven by the full latch swing
xmin    clk2n  half1  mtail  vss  sg13_lv_nmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u
xminn   clk2   half1n mtail  vss  sg13_lv_nmos w=2u  l=0.13u      as=0.68p ad=0.68p ps=4.68u  pd=4.68u

* 6 kohm: output common mode VDD - 0.3 V at 100 uA
xrclk2  vdd    clk2   vss  rppd w=1u l=23u b=0
xrclk2n vdd    clk2n  vss  rppd w=1u l=23u b=0

* ------------------------------------------------------------------------------
* Second flip-flop
* ------------------------------------------------------------------------------

xmaster2  outn    out     clk2   clk2n  mid2   mid2n   nbias vdd vss cml_latch
xslave2   mid2    mid2n   clk2n  clk2   out    outn    nbias vdd vss cml_latch

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

cw_ck      ck      vss  2f    $ wire estimate
cw_ckn     ckn     vss  2f    $ wire estimate
cw_btail   btail   vss  0.5f  $ wire estimate
cw_mid1    mid1    vss  2f    $ wire estimate
cw_mid1n   mid1n   vss  2f    $ wire estimate
cw_half1   half1   vss  3f    $ wire estimate
cw_half1n  half1n  vss  3f    $ wire estimate
cw_clk2    clk2    vss  1.5f  $ wire estimate
cw_clk2n   clk2n   vss  1.5f  $ wire estimate
cw_mtail   mtail   vss  0.5f  $ wire estimate
cw_mid2    mid2    vss  2f    $ wire estimate
cw_mid2n   mid2n   vss  2f    $ wire estimate

.ends div4
