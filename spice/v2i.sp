* ==============================================================================
* v2i.sp
* Tuning voltage to ring tail current converter
* ==============================================================================

* One mirror unit is 25 uA. The ceiling is the unit count of xm_pfix and the
* floor is that count less the unit count of xm_qref (4 - 3 here, so 25 uA and
* 100 uA in the itail diode, 0.2 mA and 0.8 mA in a ring tail). Each tail and
* replica tail device carries half of the xm_qref count.

.subckt v2i vtune vref nbias pbias itail vdd vss

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

xm_tune      vdd   vtune stune vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u ; moderate inversion, lifts the tails off vss
xm_ref       itail vref  sref  vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u ; matches xm_tune
xr_deg       stune sref  vss       rppd         w=1u  l=15u  b=0                                       ; 3.9 kohm, full steering near 0.25 V either side

cw_stune     stune vss 5f    ; wire estimate
cw_sref      sref  vss 5f    ; wire estimate

* ------------------------------------------------------------------------------
* Tail and its replica bias
* ------------------------------------------------------------------------------

* With vtune low the tails sit near 0.15 V, too close to vss for a plain
* mirror from nbias. Their gate comes from a replica of the pair in that state
* instead, so the floor current is exact although the tails are not saturated
* there. nbias is therefore left unconnected.
xm_tail_tune stune tgate vss   vss sg13_lv_nmos w=3u  l=1u   m=1  as=1.02p ad=1.02p ps=6.68u  pd=6.68u  ; one and a half units
xm_tail_ref  sref  tgate vss   vss sg13_lv_nmos w=3u  l=1u   m=1  as=1.02p ad=1.02p ps=6.68u  pd=6.68u  ; one and a half units

xm_qref      tgate pbias vdd   vdd sg13_lv_pmos w=4u  l=1u   m=3  as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; three units, sets the tail current
xr_rdrn      tgate rdrn  vss       rppd         w=1u  l=15u  b=0                                       ; drops 0.2 V, brings rdrn near itail
xm_rref      rdrn  vref  rtop  vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p  ad=3.8p  ps=32.12u pd=21.52u ; copy of xm_ref carrying both tails
xr_rdeg      rtop  rbot  vss       rppd         w=1u  l=15u  b=0                                       ; copy of xr_deg
xm_rtail_ref rtop  tgate vss   vss sg13_lv_nmos w=3u  l=1u   m=1  as=1.02p ad=1.02p ps=6.68u  pd=6.68u  ; copy of xm_tail_ref
xm_rtail_tun rbot  tgate vss   vss sg13_lv_nmos w=3u  l=1u   m=1  as=1.02p ad=1.02p ps=6.68u  pd=6.68u  ; copy of xm_tail_tune
xc_tgate     tgate vss             cap_cmim     w=26u l=26u                                            ; 1 pF, holds tgate against steps on vtune

cw_tgate     tgate vss 10f   ; wire estimate
cw_rdrn      rdrn  vss 5f    ; wire estimate
cw_rtop      rtop  vss 5f    ; wire estimate
cw_rbot      rbot  vss 5f    ; wire estimate

* ------------------------------------------------------------------------------
* Subtraction and output diode
* ------------------------------------------------------------------------------

xm_pfix      itail pbias vdd   vdd sg13_lv_pmos w=4u  l=1u   m=4  as=1.36p ad=1.36p ps=8.68u  pd=8.68u  ; four units, the ceiling
xm_out       itail itail vss   vss sg13_lv_nmos w=8u  l=0.5u ng=8 as=1.67p ad=1.67p ps=12.3u  pd=12.3u  ; one eighth of a ring tail, 1u fingers like every itail mirror

cw_itail     itail vss 50f   ; wire estimate

.ends v2i
