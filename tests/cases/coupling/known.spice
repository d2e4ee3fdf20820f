* eight ring loads with known couplings
.subckt ring_core en tailg va vb2 vbx ysum p1 n1 p2 n2 p3 n3 p4 n4 vdd vss
X0 p1 x1_xp vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u
+ w=10u l=0.2u
Cw0 x1_xp x1_yp 0.30f
Cw1 x1_yp x1_xp 2e-16
Cw2 x1_xlp_s2 x1_yp 0.10f
Cw3 x1_yp x1_xlp_s2 0.0003p
Cw4 x1_xp x1_xlp_s2 0.05f
Cw5 x1_xp vss 10f
Cw6 vss x1_yp 8f
Cw7 x1_xlp_s2 vss 6f $ **FLOATING
Cw8 x1_xn x1_yn 0.40f
Cw9 x1_yn x1_xn 2e-16
Cw10 x1_xln_s2 x1_yn 0.20f
Cw11 x1_yn x1_xln_s2 0.0003p
Cw12 x1_xn x1_xln_s2 0.06f
Cw13 x1_xn vss 10f
Cw14 vss x1_yn 8f
Cw15 x1_xln_s2 vss 6f $ **FLOATING
Cw16 x2_xp x2_yp 0.50f
Cw17 x2_yp x2_xp 2e-16
Cw18 x2_xlp_s2 x2_yp 0.30f
Cw19 x2_yp x2_xlp_s2 0.0003p
Cw20 x2_xp x2_xlp_s2 0.07f
Cw21 x2_xp vss 10f
Cw22 vss x2_yp 8f
Cw23 x2_xlp_s2 vss 6f $ **FLOATING
Cw24 x2_xn x2_yn 0.60f
Cw25 x2_yn x2_xn 2e-16
Cw26 x2_xln_s2 x2_yn 1.60f
Cw27 x2_yn x2_xln_s2 0.0003p
Cw28 x2_xn x2_xln_s2 0.08f
Cw29 x2_xn vss 10f
Cw30 vss x2_yn 8f
Cw31 x2_xln_s2 vss 6f $ **FLOATING
Cw32 x3_xp x3_yp 0.70f
Cw33 x3_yp x3_xp 2e-16
Cw34 x3_xlp_s2 x3_yp 0.50f
Cw35 x3_yp x3_xlp_s2 0.0003p
Cw36 x3_xp x3_xlp_s2 0.09f
Cw37 x3_xp vss 10f
Cw38 vss x3_yp 8f
Cw39 x3_xlp_s2 vss 6f $ **FLOATING
Cw40 x3_xn x3_yn 0.80f
Cw41 x3_yn x3_xn 2e-16
Cw42 x3_xln_s2 x3_yn 0.60f
Cw43 x3_yn x3_xln_s2 0.0003p
Cw44 x3_xn x3_xln_s2 0.10f
Cw45 x3_xn vss 10f
Cw46 vss x3_yn 8f
Cw47 x3_xln_s2 vss 6f $ **FLOATING
Cw48 x4_xp x4_yp 0.90f
Cw49 x4_yp x4_xp 2e-16
Cw50 x4_xlp_s2 x4_yp 0.70f
Cw51 x4_yp x4_xlp_s2 0.0003p
Cw52 x4_xp x4_xlp_s2 0.11f
Cw53 x4_xp vss 10f
Cw54 vss x4_yp 8f
Cw55 x4_xlp_s2 vss 6f $ **FLOATING
Cw56 x4_xn x4_yn 1.00f
Cw57 x4_yn x4_xn 2e-16
Cw58 x4_xln_s2 x4_yn 0.80f
Cw59 x4_yn x4_xln_s2 0.0003p
Cw60 x4_xn x4_xln_s2 0.12f
Cw61 x4_xn vss 10f
Cw62 vss x4_yn 8f
Cw63 x4_xln_s2 vss 6f $ **FLOATING
Cw64 p1 vss 30f
Cw65 n1 vss 31f
Cw66 p2 vss 32f
Cw67 n2 vss 33f
Cw68 p3 vss 34f
Cw69 n3 vss 35f
Cw70 p4 vss 36f
Cw71 n4 vss 37f
Cw72 vss p1 1.5e-15
.ends ring_core
