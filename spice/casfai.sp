* ==============================================================================
* casfai.sp
* Cascoded flipped active inductor load, complementary form
* ==============================================================================

* The gate of M1 is a port: the ring ties it to x, the replica's opened loads
* take it from the closed load. y is a port for the va servo's averaging. Parameter s scales the load by its finger count
* (ring 1, replica 0.5), so that the replica keeps the ring's finger widths.

.subckt casfai out x gate y va vb2 vbx vdd vss s=1
.param nf={4*s}
.param ja={0.34u+(nf-1)/2*0.38u}
.param jp={(nf-1)/2+1}
.param nf1={6*s}
.param ja1={0.34u+(nf1-1)/2*0.38u}
.param jp1={(nf1-1)/2+1}

* main device, l=0.2u for output resistance at 0.24 V of drain headroom; six
* fingers, because with four its Vdsat at slow_1p08V_m40C (0.25 V) took more
* than the stack leaves it
XM1 out gate vdd vdd sg13_lv_pmos w={10u*nf1} l=0.2u ng={nf1}
+ as={10u*ja1} ad={10u*ja1} ps={2*(10u*jp1+ja1)} pd={2*(10u*jp1+ja1)}

* sense device in its own n-well tied to its source: with the body at vdd
* its threshold rose so far that vb2 could not hold a ground-referenced
* output common mode. 5 um fingers keep vb2 above 0.1 V at the top of the
* tuning range at slow_1p08V_110C.
XM2 s2 vb2 y s2 sg13_lv_pmos w={5u*nf} l=0.13u ng={nf}
+ as={5u*ja} ad={5u*ja} ps={2*(5u*jp+ja)} pd={2*(5u*jp+ja)}

* M2 degeneration, keeps vb2 above ground at ss and -40 C
XRS out s2 vss rppd w=1u l={0.6u/s} b=0

* common-gate cascode, gate is the tuning node va
XM3 x va y vss sg13_lv_nmos w={3u*nf} l=0.13u ng={nf}
+ as={3u*ja} ad={3u*ja} ps={2*(3u*jp+ja)} pd={2*(3u*jp+ja)}

* current source into x, about 0.4 I_tail
XMX x vbx vdd vdd sg13_lv_pmos w={1.5u*nf} l=0.5u ng={nf}
+ as={1.5u*ja} ad={1.5u*ja} ps={2*(1.5u*jp+ja)} pd={2*(1.5u*jp+ja)}

* sink at y, about 0.4 kohm: y carries I2 + I_X, and below 0.3 V at the
* ceiling so that M3 stays saturated
XRY y vss vss rppd w=2u l={3u/s} b=0

* Wire loads scaled from the drawn core's extraction (x 18 fF, y 12 fF, s2
* 9 fF in a ring load); the replica's loads are not drawn and take s of them
cw_out out vss {5f*s}
cw_x   x   vss {18f*s}
cw_y   y   vss {12f*s}
cw_s2  s2  vss {9f*s}

.ends casfai
