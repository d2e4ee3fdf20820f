* fingers, extracted by Magic
.subckt fingers a b g h vdd vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.5p pd=3.2u as=0.7p ps=4.4u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.11p pd=1.1u as=0.13p ps=1.3u w=1u l=0.13u pre_layout=0 vss
X3 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
X4 a h b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X5 a g b vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X6 a g vdd vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X7 b g a vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.6p ps=3.6u w=2u l=0.5u ng=2 pre_layout=0
X8 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=0.13u pre_layout=0
X9 a b vss rppd l=4u w=0.5u
X10 a b vss rppd l=4u w=0.5u
C0 a b 1e-15
C1 b a 2e-15
C2 a vss 4e-15
C3 a b 5e-16
C4 g h 0.25f
Rfloat0 h 0 1e15
.ends fingers
