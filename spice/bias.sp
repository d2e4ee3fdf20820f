* ==============================================================================
* bias.sp
* Bias lines and tuning reference from ibias
* ==============================================================================

.subckt bias ibias nbias pbias vref vdd vss

* ------------------------------------------------------------------------------
* Reference diodes
* ------------------------------------------------------------------------------

* nbias and pbias stay undegenerated, because every consumer mirrors them with
* its source on the rail.
xm_nref   nbias  nbias  vss    vss  sg13_lv_nmos w=4u    l=1u    as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  ; nbias unit, takes all of ibias

* At 1.08 V the pbias diode leaves 0.30 V under it, less than the nbias Vgs
* plus a cascode, so xm_pfeed runs at about 0.2 V and sits just inside
* triode at the slow and typical corners. The cascode holds that Vds against
* VDD; its gate on nbias sets it. xm_pfeed is 4.32u wide so that it still
* gives 50 uA there. pbias still moves about 0.8 % from 1.08 V to 1.32 V,
* because the cascode is short of headroom at 1.08 V.
xm_pfeed  pfeed  nbias  vss    vss  sg13_lv_nmos w=4.32u l=1u    as=1.469p ad=1.469p ps=9.32u  pd=9.32u  ; 50 uA at Vds near 0.2 V
xm_pcasn  pbias  nbias  pfeed  vss  sg13_lv_nmos w=160u  l=0.5u  ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u ; weak inversion, Vgs 0.28 V
xm_pref   pbias  pbias  vdd    vdd  sg13_lv_pmos w=8u    l=1u    as=2.72p  ad=2.72p  ps=16.68u pd=16.68u ; pbias unit, 50 uA

cw_ibias  ibias  vss 10f
cw_nbias  nbias  vss 40f
cw_pbias  pbias  vss 40f
cw_pfeed  pfeed  vss 5f

* ------------------------------------------------------------------------------
* Tuning reference
* ------------------------------------------------------------------------------

* vref is the pin voltage: the nbias Vgs plus ibias across xr_vtop. It costs
* no supply current, does not see VDD, and follows the NMOS Vgs that sets the
* headroom of the v2i tail.
xr_vtop   ibias  nbias  vss         rppd         w=2u    l=11.25u b=0                                     ; 1.5 kohm, 75 mV above nbias, sets f at 0.6 V
xr_vflt   ibias  vref   vss         rhigh        w=0.5u  l=110u  b=0                                      ; 0.36 Mohm filter arm
xc_vflt   vref   vss                cap_cmim     w=70u   l=70u                                            ; 7.4 pF, corner near 60 kHz

cw_vref   vref   vss 20f

.ends bias
