* ==============================================================================
* v2i.sp
* Tuning voltage to load servo reference current
* ==============================================================================

* One NMOS unit is a 4u/8u finger at 2.5 uA. The floor is the finger count of
* xm_ftail (5, 12.5 uA) and the span is that of xm_tail (19, 47.5 uA), so the
* ceiling is their sum, 60 uA; xm_fref follows xm_ftail. nbias only sets pcas.
* iout feeds the servo's reference load and ix, an equal copy, the I_X bias.

.subckt v2i vtune vref nbias pbias iout ix vdd vss

* ------------------------------------------------------------------------------
* Local reference
* ------------------------------------------------------------------------------

xm_lref   lrefs  pbias  vdd    vdd  sg13_lv_pmos w=8u    l=1u          as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; one pbias unit, 51 uA at 0.38 V Vsd
xm_lrefc  nloc   pcas   lrefs  vdd  sg13_lv_pmos w=80u   l=1u   ng=8   as=18.2p  ad=15.2p  ps=103.6u pd=83.04u ; holds xm_lref Vsd against VDD
xm_ldioc  nloc   ncas   ldios  vss  sg13_lv_nmos w=152u  l=1u   ng=19  as=30.08p ad=30.08p ps=167.5u pd=167.5u ; cascode unit is an 8u/1u finger
xm_ldio   ldios  nloc   vss    vss  sg13_lv_nmos w=76u   l=8u   ng=19  as=15.04p ad=15.04p ps=87.52u pd=87.52u ; 19 units; long L for matching

cw_lrefs  lrefs  vss 5f
cw_nloc   nloc   vss 60f
cw_ldios  ldios  vss 20f

* ------------------------------------------------------------------------------
* Cascode lines
* ------------------------------------------------------------------------------

* pcas sits 0.9 V below VDD, near 0.18 V at 1.08 V, so its sink runs at the
* edge of saturation there. The sink hangs from nbias, not nloc: fed from
* nloc, pcas and nloc held each other off after a cold power-up at
* slow_1p08V_m40C.
xm_pcasd  pcas   pcas   vdd    vdd  sg13_lv_pmos w=1u    l=3u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; Vsg 0.9 V at 5 uA
xm_pcass  pcas   nbias  vss    vss  sg13_lv_nmos w=1u    l=2.5u        as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; a tenth of the nbias unit, 5 uA

* Every NMOS unit runs at the same Vds of about 0.18 V, set by ncas.
xm_ncasf  ncas   pbias  vdd    vdd  sg13_lv_pmos w=1u    l=1u          as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  ; about 6 uA
xm_ncasd  ncas   ncas   vss    vss  sg13_lv_nmos w=2.2u  l=4u          as=0.748p ad=0.748p ps=5.08u  pd=5.08u  ; Vgs of a cascode plus 0.18 V

* vb keeps the load masters at 0.17 V to 0.2 V Vsd.
xm_vbd    vb     vb     vdd    vdd  sg13_lv_pmos w=3.2u  l=4u          as=1.088p ad=1.088p ps=7.08u  pd=7.08u  ; Vsg of xm_ctune plus that Vsd
xm_vbsc   vb     ncas   vbss   vss  sg13_lv_nmos w=8u    l=1u          as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; one cascode unit
xm_vbs    vbss   nloc   vss    vss  sg13_lv_nmos w=4u    l=8u          as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; one unit

cw_pcas   pcas   vss 10f
cw_ncas   ncas   vss 60f
cw_vb     vb     vss 40f
cw_vbss   vbss   vss 5f

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------

* Each leg has 4 kohm of degeneration, so the pair steers the span over about
* 0.3 V either side of vref and the tuning gain is the span over 2R rather
* than the pair's weak-inversion slope. The sink has no cascode: tail follows
* vref and vtune, not VDD, and at vtune 0.2 V it sits only 0.13 V up at
* slow_1p08V_m40C, where the vtune side is off anyway.
xm_tail   tail   nloc   vss    vss  sg13_lv_nmos w=76u   l=8u   ng=19  as=14.8p  ad=14.8p  ps=85.8u  pd=85.8u  ; 19 units, the span

xm_tune   dtune  vtune  stune  vss  sg13_lv_nmos w=240u  l=1u   ng=24  as=48.6p  ad=45.6p  ps=269.7u pd=249.1u
xm_ref    dref   vref   sref   vss  sg13_lv_nmos w=240u  l=1u   ng=24  as=48.6p  ad=45.6p  ps=269.7u pd=249.1u ; matches xm_tune
xr_dtune  stune  tail   vss         rppd         w=1u    l=15u  b=0                                       ; 4 kohm
xr_dref   sref   tail   vss         rppd         w=1u    l=15u  b=0                                       ; matches xr_dtune

cw_tail   tail   vss 30f
cw_stune  stune  vss 20f
cw_sref   sref   vss 20f

* ------------------------------------------------------------------------------
* Tune side load
* ------------------------------------------------------------------------------

* A plain PMOS diode would put dtune near 0.55 V, below the xm_tune source at
* vtune 1.0 V. xm_ctune instead holds dtune at vb plus its Vsg, 0.17 V to
* 0.2 V under VDD, and its drain drives the master gate. Its bias current from
* xm_ftail flows through xm_mtune too, and is the floor.
xm_mtune  dtune  gtune  vdd    vdd  sg13_lv_pmos w=320u  l=2u   ng=32  as=63.8p  ad=60.8p  ps=352.8u pd=332.2u ; master, 7.5 uA to 90 uA
xm_ctune  gtune  vb     dtune  vdd  sg13_lv_pmos w=40u   l=1u   ng=4   as=10.6p  ad=7.6p   ps=62.12u pd=41.52u
xm_ftailc gtune  ncas   fttail vss  sg13_lv_nmos w=40u   l=1u   ng=5   as=8.6p   ad=8.6p   ps=48.3u  pd=48.3u
xm_ftail  fttail nloc   vss    vss  sg13_lv_nmos w=20u   l=8u   ng=5   as=4.3p   ad=4.3p   ps=25.4u  pd=25.4u  ; 5 units, the floor

cw_dtune  dtune  vss 30f
cw_gtune  gtune  vss 60f
cw_fttail fttail vss 5f

* ------------------------------------------------------------------------------
* Ref side load
* ------------------------------------------------------------------------------

* Copy of the tune side load, so that dref follows dtune over supply and
* corners.
xm_mref   dref   gref   vdd    vdd  sg13_lv_pmos w=320u  l=2u   ng=32  as=63.8p  ad=60.8p  ps=352.8u pd=332.2u
xm_cref   gref   vb     dref   vdd  sg13_lv_pmos w=40u   l=1u   ng=4   as=10.6p  ad=7.6p   ps=62.12u pd=41.52u
xm_frefc  gref   ncas   ftref  vss  sg13_lv_nmos w=40u   l=1u   ng=5   as=8.6p   ad=8.6p   ps=48.3u  pd=48.3u
xm_fref   ftref  nloc   vss    vss  sg13_lv_nmos w=20u   l=8u   ng=5   as=4.3p   ad=4.3p   ps=25.4u  pd=25.4u  ; same count as xm_ftail

cw_dref   dref   vss 30f
cw_gref   gref   vss 30f
cw_ftref  ftref  vss 5f

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* The cascode is 8 times xm_ctune, so the output Vsd matches the master at the
* floor and stays above Vdsat at the ceiling.
xm_out    outs   gtune  vdd    vdd  sg13_lv_pmos w=320u  l=2u   ng=32  as=63.8p  ad=60.8p  ps=352.8u pd=332.2u ; copy of xm_mtune
xm_outc   iout   vb     outs   vdd  sg13_lv_pmos w=320u  l=1u   ng=32  as=63.8p  ad=60.8p  ps=352.8u pd=332.2u
xm_outx   outxs  gtune  vdd    vdd  sg13_lv_pmos w=320u  l=2u   ng=32  as=63.8p  ad=60.8p  ps=352.8u pd=332.2u ; copy for ix
xm_outxc  ix     vb     outxs  vdd  sg13_lv_pmos w=320u  l=1u   ng=32  as=63.8p  ad=60.8p  ps=352.8u pd=332.2u

cw_outs   outs   vss 30f
cw_outxs  outxs  vss 30f

.ends v2i
