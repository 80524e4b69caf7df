* bpf_pair, extracted by Magic
* Case for tests/test_pair_loads.py with known wiring: one bank unit on each V1 side,
* two on each U1 side, one C12 unit on each V1 side, wiring values in fF.
* Cp lines couple bit plates, given in both orders of their nets.
.subckt bpf_pair v1p v1n v2p v2n u2p u2n cm_v1 cm_u2 nb vcm en hold t0 t1 t2 t3 t0b t1b t2b t3b vdda vssa
X0 v1p net_a0 cap_cmim l=1.52u w=1.52u
X1 net_a0 t0 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X2 v1p net_a1 cap_cmim l=1.52u w=1.52u
X3 net_a1 t1 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X4 v1p net_a2 cap_cmim l=1.52u w=1.52u
X5 net_a2 t2 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X6 v1p net_a3 cap_cmim l=1.52u w=1.52u
X7 net_a3 t3 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X8 v1n net_b0 cap_cmim l=1.52u w=1.52u
X9 net_b0 t0 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X10 v1n net_b1 cap_cmim l=1.52u w=1.52u
X11 net_b1 t1 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X12 v1n net_b2 cap_cmim l=1.52u w=1.52u
X13 net_b2 t2 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X14 v1n net_b3 cap_cmim l=1.52u w=1.52u
X15 net_b3 t3 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X16 u1p net_c0 cap_cmim l=1.52u w=1.52u
X17 net_c0 t0 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X18 u1p net_c1 cap_cmim l=1.52u w=1.52u
X19 net_c1 t1 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X20 u1p net_c2 cap_cmim l=1.52u w=1.52u
X21 net_c2 t2 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X22 u1p net_c3 cap_cmim l=1.52u w=1.52u
X23 net_c3 t3 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X24 u1p net_d0 cap_cmim l=1.52u w=1.52u
X25 net_d0 t0 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X26 u1p net_d1 cap_cmim l=1.52u w=1.52u
X27 net_d1 t1 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X28 u1p net_d2 cap_cmim l=1.52u w=1.52u
X29 net_d2 t2 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X30 u1p net_d3 cap_cmim l=1.52u w=1.52u
X31 net_d3 t3 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X32 u1n net_e0 cap_cmim l=1.52u w=1.52u
X33 net_e0 t0 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X34 u1n net_e1 cap_cmim l=1.52u w=1.52u
X35 net_e1 t1 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X36 u1n net_e2 cap_cmim l=1.52u w=1.52u
X37 net_e2 t2 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X38 u1n net_e3 cap_cmim l=1.52u w=1.52u
X39 net_e3 t3 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X40 u1n net_f0 cap_cmim l=1.52u w=1.52u
X41 net_f0 t0 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X42 u1n net_f1 cap_cmim l=1.52u w=1.52u
X43 net_f1 t1 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X44 u1n net_f2 cap_cmim l=1.52u w=1.52u
X45 net_f2 t2 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X46 u1n net_f3 cap_cmim l=1.52u w=1.52u
X47 net_f3 t3 vssa vssa sg13_lv_nmos ad=59f pd=0.74u as=59f ps=0.74u w=0.2u l=0.13u pre_layout=0
X48 v1p net_g0 cap_cmim l=1.44u w=1.44u
X49 v2p t0b net_g0 vdda sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1.8u l=0.13u pre_layout=0
X50 v1p net_g1 cap_cmim l=1.44u w=1.44u
X51 v2p t1b net_g1 vdda sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1.8u l=0.13u pre_layout=0
X52 v1p net_g2 cap_cmim l=1.44u w=1.44u
X53 v2p t2b net_g2 vdda sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1.8u l=0.13u pre_layout=0
X54 v1p net_g3 cap_cmim l=1.44u w=1.44u
X55 v2p t3b net_g3 vdda sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1.8u l=0.13u pre_layout=0
X56 v1n net_h0 cap_cmim l=1.44u w=1.44u
X57 v2n t0b net_h0 vdda sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1.8u l=0.13u pre_layout=0
X58 v1n net_h1 cap_cmim l=1.44u w=1.44u
X59 v2n t1b net_h1 vdda sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1.8u l=0.13u pre_layout=0
X60 v1n net_h2 cap_cmim l=1.44u w=1.44u
X61 v2n t2b net_h2 vdda sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1.8u l=0.13u pre_layout=0
X62 v1n net_h3 cap_cmim l=1.44u w=1.44u
X63 v2n t3b net_h3 vdda sg13_lv_pmos ad=0.2p pd=2u as=0.2p ps=2u w=1.8u l=0.13u pre_layout=0
X64 net_1 v1p vssa vssa sg13_lv_nmos w=1u l=0.13u
Cw0 v1p vssa 1e-13
Cw1 v1p t3 2e-14
Cw2 v1p cm_v1 5e-15
Cw3 v1p v1n 8e-15
Cw4 v1p u1n 1e-14
Cw5 v1p v2p 4e-15
Cw6 v1p net_1 3e-15
Cw7 v1p net_a0 1e-15
Cw8 v1p net_a1 2e-15
Cw9 v1p net_a2 3e-15
Cw10 v1p net_a3 4e-15
Cw11 v1p net_g3 6e-15
Cw12 net_a0 vssa 5e-16
Cw13 v1n vssa 1e-13
Cw14 v1n t2 2.5e-14
Cw15 v1n u1p 1e-14
Cw16 v1n v2n 4e-15
Cw17 v1n net_b0 1e-15
Cw18 v1n net_b1 2e-15
Cw19 v1n net_b2 3e-15
Cw20 v1n net_b3 4e-15
Cw21 v1n net_h3 6e-15
Cw22 net_b0 vssa 5e-16
Cw23 u1p vssa 3e-13
Cw24 u1p net_c0 2e-15
Cw25 u1p net_d0 2e-15
Cw26 u1p net_c3 5e-15
Cw27 u1p net_d3 7e-15
Cw28 u1p u1n 3e-15
Cw29 u1n vssa 3e-13
Cw30 u1n net_e0 2e-15
Cw31 u1n net_f0 2e-15
Cw32 u1n net_e3 6e-15
Cw33 u1n net_f3 6e-15
Cw34 v2p vssa 2e-13
Cw35 v2p net_g1 1e-15
Cw36 v2n vssa 2e-13
Cw37 v2p v2n 5e-15
Cw38 u2p vssa 4e-13
Cw39 u2n vssa 4e-13
Cw40 u2p v2n 2e-15
Cp0 net_a2 net_a3 2e-15
Cp1 net_b3 net_b2 2e-15
Cp2 net_a0 net_a1 5e-16
Cp3 net_c1 net_c0 6e-15
Cp4 net_c0 net_d0 3e-15
Cp5 net_e0 net_e1 3e-15
Cp6 net_f1 net_f0 3e-15
Cp7 net_g2 net_g3 4e-15
Cp8 net_h3 net_h2 4e-15
Cp9 net_a1 net_g1 1e-15
.ends bpf_pair
