* ==============================================================================
* bias.sp
* Bias lines and reference voltages from ibias
* ==============================================================================

.subckt bias ibias nbias pbias vref vcm vsw vdd vss

* ------------------------------------------------------------------------------
* Reference diodes
* ------------------------------------------------------------------------------

* nbias and pbias stay undegenerated, because every consumer mirrors them with
* its source on the rail.
xr_pin    ibias nbias vss     rppd         w=2u   l=2u    b=0                                  ; 0.3 kohm, parts the pin from nbias
xm_nref   nbias nbias vss vss sg13_lv_nmos w=4u   l=1u    as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; nbias unit, takes all of ibias
xm_pfeed  pbias nbias vss vss sg13_lv_nmos w=4u   l=1u    as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; one nbias unit, 50 uA
xm_pref   pbias pbias vdd vdd sg13_lv_pmos w=8u   l=1u    as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; pbias unit, 50 uA

cw_ibias  ibias vss 10f   ; wire estimate
cw_nbias  nbias vss 40f   ; wire estimate
cw_pbias  pbias vss 40f   ; wire estimate

* ------------------------------------------------------------------------------
* Tuning reference
* ------------------------------------------------------------------------------

xm_vref   vraw  pbias vdd vdd sg13_lv_pmos w=8u   l=1u    as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; one pbias unit, 50 uA
xr_vref   vraw  vss   vss     rppd         w=1u   l=47.5u b=0                                  ; 12.3 kohm, 0.6 V at the mirrored 49 uA
xr_vflt   vraw  vref  vss     rhigh        w=0.5u l=110u  b=0                                  ; 0.36 Mohm filter arm
xc_vflt   vref  vss           cap_cmim     w=70u  l=70u                                        ; 7.4 pF, corner near 60 kHz

cw_vraw   vraw  vss 5f    ; wire estimate
cw_vref   vref  vss 20f   ; wire estimate

* ------------------------------------------------------------------------------
* Replica common mode and swing references
* ------------------------------------------------------------------------------

* The string hangs from vdd, so both taps follow the supply.
xr_vcm    vdd   vcm   vss     rppd         w=1u   l=21.5u b=0                                  ; 5.6 kohm, vcm 0.29 V below vdd
xr_vsw    vcm   vsw   vss     rppd         w=1u   l=3.2u  b=0                                  ; 0.85 kohm, vsw 43 mV below vcm
xm_vsink  vsw   nbias vss vss sg13_lv_nmos w=4u   l=1u    as=1.36p ad=1.36p ps=8.68u  pd=8.68u   ; one nbias unit, 50 uA

cw_vcm    vcm   vss 20f   ; wire estimate
cw_vsw    vsw   vss 20f   ; wire estimate

.ends bias
