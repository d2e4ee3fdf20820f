* ==============================================================================
* cml_latch.sp
* CML D-latch, transparent while clk is high
* ==============================================================================

.subckt cml_latch d dn clk clkn q qn nbias vdd vss

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

* 150 uA, three reference units; the first stage needs it at 5.5 GHz
xtail   tail   nbias  vss    vss  sg13_lv_nmos w=12u l=1u    ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* ------------------------------------------------------------------------------
* Clock pair
* ------------------------------------------------------------------------------

* wide for a low overdrive, so the buffered sine clock still steers the tail
xclk    track  clk    tail   vss  sg13_lv_nmos w=4u  l=0.13u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u
xclkn   hold   clkn   tail   vss  sg13_lv_nmos w=4u  l=0.13u      as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* ------------------------------------------------------------------------------
* Data pair and hold pair
* ------------------------------------------------------------------------------

* switches the full tail with the 0.4 V swing, little load on the outputs
xdata   qn     d      track  vss  sg13_lv_nmos w=3u  l=0.13u      as=1.02p ad=1.02p ps=6.68u  pd=6.68u
xdatan  q      dn     track  vss  sg13_lv_nmos w=3u  l=0.13u      as=1.02p ad=1.02p ps=6.68u  pd=6.68u

* Wider than the data pair for loop gain. At 3 um the second flip-flop lost
* its state at 1.08 V and 110 C with low-end rppd, where the swing is 0.33 V.
xhold   qn     q      hold   vss  sg13_lv_nmos w=5u  l=0.13u      as=1.7p  ad=1.7p  ps=10.68u pd=10.68u
xholdn  q      qn     hold   vss  sg13_lv_nmos w=5u  l=0.13u      as=1.7p  ad=1.7p  ps=10.68u pd=10.68u

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* About 2.7 kohm, so the swing is 0.4 V and the output common mode VDD - 0.2 V.
* A 0.3 V swing did not keep the divider toggling with the ring's sine clock.
xrq     vdd    q      vss  rppd w=1u l=10.2u b=0
xrqn    vdd    qn     vss  rppd w=1u l=10.2u b=0

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

cw_q      q      vss  1f    $ wire estimate
cw_qn     qn     vss  1f    $ wire estimate
cw_track  track  vss  0.5f  $ wire estimate
cw_hold   hold   vss  0.5f  $ wire estimate
cw_tail   tail   vss  0.5f  $ wire estimate

.ends cml_latch
