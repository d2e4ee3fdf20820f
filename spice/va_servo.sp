* ==============================================================================
* va_servo.sp
* Cascode gate servo: mean load y at the tuning reference
* ==============================================================================

* The amplifier output (va_amp) and the line it drives (va) are separate
* ports so that a loop-gain probe can sit between them.

.subckt va_servo ysum yref ix va_amp va vbx pbias vdd vss

* ------------------------------------------------------------------------------
* I_X bias, 0.75 of the v2i current in each ring load
* ------------------------------------------------------------------------------

* I_X follows the tuning current, not the tail. Taken from the tail line, it
* tied the swing loop to the servo through yref, and at the floor of the
* tuning range the loops fell into a relaxation cycle with the replica's
* closed load dead.
XNX ix  ix  vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u
XNM vbx ix  vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.1u pd=13.1u
XDX vbx vbx vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* Reference load, quarter scale
* ------------------------------------------------------------------------------

* yref carries a quarter of one load's I_X (one MX finger) and the v2i's
* quarter-scale I2 into four times R_Y, so the servo settles with every
* load's I2 at the v2i's current on average
XRR yref vss vss rppd w=2u l=12u b=0
XMR yref vbx vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

* PMOS inputs, because y sits 0.05 V to 0.35 V above vss; 40 um2 each for
* 0.35 mV of threshold mismatch
XTS st  pbias vdd vdd sg13_lv_pmos w=8u  l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XI1 s1  ysum  st  vdd sg13_lv_pmos w=20u l=2u ng=2 as=3.8p  ad=2.2p  ps=24.8u  pd=11.1u
XI2 sa  yref  st  vdd sg13_lv_pmos w=20u l=2u ng=2 as=3.8p  ad=2.2p  ps=24.8u  pd=11.1u

* Wide mirror, 64 um2 so its mismatch enters at about the input pair's. Its
* gate-source drop must stay low: at the floor y sits near 0.05 V, and an
* 8u/8u mirror left the input pair 0.07 V and a 10 mV servo error.
XL1 s1  s1    vss vss sg13_lv_nmos w=16u l=4u ng=2 as=3.8p  ad=2.2p  ps=24.8u  pd=11.1u
XL2 sa  s1    vss vss sg13_lv_nmos w=16u l=4u ng=2 as=3.8p  ad=2.2p  ps=24.8u  pd=11.1u

* second stage at the mirror's density and length, 25 uA, so that sa
* balances at s1; a short device here left 8 mV of systematic offset
XO  va_amp sa    vss vss sg13_lv_nmos w=16u l=4u ng=2 as=3.8p  ad=2.2p  ps=24.8u  pd=11.1u
XOP va_amp pbias vdd vdd sg13_lv_pmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* Miller compensation, 3 pF, with a series resistor near 1/gm of XO against
* the right-half-plane zero
XCC va_amp cz cap_cmim w=45u l=45u
XRZ cz     sa vss rppd w=1u l=9.5u b=0

* wire estimates
cw_yref yref vss 10f
cw_ix   ix   vss 5f
cw_vbx  vbx  vss 5f
cw_st   st   vss 2f
cw_s1   s1   vss 2f
cw_sa   sa   vss 2f
cw_cz   cz   vss 2f
cw_ysum ysum vss 20f

.ends va_servo
