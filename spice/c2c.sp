* ==============================================================================
* c2c.sp
* CML-to-CMOS clock converter, 50 fF drive
* ==============================================================================

.subckt c2c inp inn out nbias vdd vss

* ------------------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------------------

* The ring's common mode sits 0.75 V to 0.85 V above ground whatever VDD is,
* too low for a tail source under the pair at 1.08 V, so the pair runs from
* its own bias near 0.85 VDD.
xcia    inp    gp     cap_cmim w=8u  l=8u
xcib    inn    gn     cap_cmim w=8u  l=8u

* 100 kohm: high-pass corner near 20 MHz with 96 fF
xrgp    gp     pbias  vss  rhigh w=0.5u l=36.8u b=0
xrgn    gn     pbias  vss  rhigh w=0.5u l=36.8u b=0

* 25 and 150 kohm, 7 uA
xrbt    vdd    pbias  vss  rhigh w=0.5u l=9.2u  b=0
xrbb    pbias  vss    vss  rhigh w=0.5u l=55.2u b=0

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------

* 200 uA, four reference units
xptail  ptail  nbias  vss    vss  sg13_lv_nmos w=16u l=1u    ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u

* one 2 um gate per side is all the ring sees
xpre    pan    gp     ptail  vss  sg13_lv_nmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpren   pap    gn     ptail  vss  sg13_lv_nmos w=2u   l=0.13u      as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* 2.5 kohm, a 0.25 V drop. At ss, 1.08 V, -40 C the limiter tails below still
* sit at 0.12 V and give about 230 of their 300 uA.
xrpap   vdd    pap    vss  rppd w=1u l=9.3u b=0
xrpan   vdd    pan    vss  rppd w=1u l=9.3u b=0

* ------------------------------------------------------------------------------
* Limiting amplifier
* ------------------------------------------------------------------------------

* 300 uA each, six reference units
xltail  ltail  nbias  vss    vss  sg13_lv_nmos w=24u l=1u    ng=4 as=6.36p  ad=4.56p  ps=38.12u pd=25.52u
xmtail  mtail  nbias  vss    vss  sg13_lv_nmos w=24u l=1u    ng=4 as=6.36p  ad=4.56p  ps=38.12u pd=25.52u

* 4 um pairs: gain near 1.7 per stage at 5 GHz
xlim    pbp    pan    ltail  vss  sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xlimn   pbn    pap    ltail  vss  sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xmid    prn    pbp    mtail  vss  sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xmidn   prp    pbn    mtail  vss  sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u

* 2 kohm, then 2.4 kohm
xrpbp   vdd    pbp    vss  rppd w=1u l=7.4u b=0
xrpbn   vdd    pbn    vss  rppd w=1u l=7.4u b=0
xrprp   vdd    prp    vss  rppd w=1u l=9u   b=0
xrprn   vdd    prn    vss  rppd w=1u l=9u   b=0

* ------------------------------------------------------------------------------
* Output amplifier
* ------------------------------------------------------------------------------

* At ss, 1.08 V, -40 C an inverter biased at its own threshold has both
* devices near Vt (3 uA through 1.5/3 um), and the limiter's 0.5 V at 3.5 GHz
* could not switch it. This push-pull stage couples its two gates apart, the
* pmos held at a mirrored bias and the nmos at the output's mean, so both
* carry 200 uA at rest at every corner and a0 swings about 0.8 V.

* 25 uA, half a reference unit
xpref   vbp    nbias  vss    vss  sg13_lv_nmos w=2u   l=1u         as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
xpdio   vbp    vbp    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u      as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* The limiter's common mode drops 0.3 V as its tail turns on at enable. Both
* gates return within about 1 ns (17 and 25 kohm), so that a0 neither sits at
* VDD nor drifts for several ns and drags ga with it. A lower resistance on
* the nmos gate, which sees the output through it, loads prp at ss, 110 C.
xcqn    prp    qn     cap_cmim w=6u   l=6u
xcqp    prp    qp     cap_cmim w=6u   l=6u
xrqn    a0     qn     vss  rhigh w=0.5u l=6.4u  b=0
xrqp    vbp    qp     vss  rhigh w=0.5u l=9.2u  b=0

* 200 uA, eight times the reference density
xppn    a0     qn     vss    vss  sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xppp    a0     qp     vdd    vdd  sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u

* ------------------------------------------------------------------------------
* Coupling and duty loop
* ------------------------------------------------------------------------------

* 96 fF, about four times the load on ga
xcca    a0     ga     cap_cmim w=8u   l=8u

* The only dc path into ga is this 25 kohm from out, three inversions on.
* It holds the mean of ga at the mean of out, so the chain settles where out
* is high for the fraction of VDD at which the first inverter switches,
* whatever the preamplifier waveform, delays and mismatch further on.
* With 0.12 pF on ga the loop settles within the 8 ns that the duty bench
* allows after enable, and its ripple stays clear of the threshold down to
* 0.27 GHz, the divider copy's lowest input.
xrfb    out    ga     vss  rhigh w=0.5u l=9.2u  b=0

* ------------------------------------------------------------------------------
* Inverter chain
* ------------------------------------------------------------------------------

* first inverter: 4.5/9 um, enough to follow 0.6 V at ga at 3.7 GHz, ss, -40 C
xs1n    a1     ga     vss    vss  sg13_lv_nmos w=4.5u l=0.13u ng=2 as=1.53p  ad=0.86p  ps=10.36u pd=5.26u
xs1p    a1     ga     vdd    vdd  sg13_lv_pmos w=9u   l=0.13u ng=2 as=3.06p  ad=1.71p  ps=19.36u pd=9.76u

* fanout of 0.9, then 1.5 into the driver
xs2n    a2     a1     vss    vss  sg13_lv_nmos w=4u   l=0.13u ng=2 as=1.36p  ad=0.76p  ps=9.36u  pd=4.76u
xs2p    a2     a1     vdd    vdd  sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------

* out follows inp; 6/12 um gives full swing into 50 fF at 5.3 GHz fast
xdrvn   out    a2     vss    vss  sg13_lv_nmos w=6u   l=0.13u ng=2 as=2.04p  ad=1.14p  ps=13.36u pd=6.76u
xdrvp   out    a2     vdd    vdd  sg13_lv_pmos w=12u  l=0.13u ng=4 as=3.18p  ad=2.28p  ps=20.12u pd=13.52u

* ------------------------------------------------------------------------------
* Squelch
* ------------------------------------------------------------------------------

* Without an input the duty loop runs the chain as a ring oscillator. With
* nbias off (the divider copy outside test mode) ga is held low and out
* stays high. With the bias on and the ring stopped it still free-runs.
xsqn    off    nbias  vss    vss  sg13_lv_nmos w=1u   l=1u         as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xsqp    off    vss    vdd    vdd  sg13_lv_pmos w=0.5u l=8u         as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
xsqg    ga     off    vss    vss  sg13_lv_nmos w=0.5u l=0.13u      as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

cw_gp     gp     vss  1f    $ wire estimate and cap bottom plate
cw_gn     gn     vss  1f    $ wire estimate and cap bottom plate
cw_pbias  pbias  vss  1f    $ wire estimate
cw_ptail  ptail  vss  0.5f  $ wire estimate
cw_pap    pap    vss  1f    $ wire estimate
cw_pan    pan    vss  1f    $ wire estimate
cw_ltail  ltail  vss  0.5f  $ wire estimate
cw_mtail  mtail  vss  0.5f  $ wire estimate
cw_pbp    pbp    vss  1f    $ wire estimate
cw_pbn    pbn    vss  1f    $ wire estimate
cw_prp    prp    vss  1.5f  $ wire estimate and cap bottom plate
cw_prn    prn    vss  1f    $ wire estimate
cw_vbp    vbp    vss  1f    $ wire estimate
cw_qn     qn     vss  1f    $ wire estimate and cap bottom plate
cw_qp     qp     vss  1f    $ wire estimate and cap bottom plate
cw_a0     a0     vss  1.5f  $ wire estimate and cap bottom plate
cw_ga     ga     vss  1f    $ wire estimate
cw_a1     a1     vss  1f    $ wire estimate
cw_a2     a2     vss  1.5f  $ wire estimate
cw_off    off    vss  0.5f  $ wire estimate

.ends c2c
