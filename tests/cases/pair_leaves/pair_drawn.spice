* bpf_pair as drawn, case for tests/test_pair_loads.py, the instances of tests/cases/pair_small.spice
.subckt bpf_pair v1p v1n v2p v2n u2p u2n cm_v1 cm_u2 nb vcm en hold t0 t1 t2 t3 t0b t1b t2b t3b vdda vssa
xgm_a1_0 v1p v1n u1p u1n cm_u1 nb vdda vssa bpf_gm
xcmfb_u1 u1p u1n cm_u1 nb vcm vdda vssa bpf_cmfb units=1
xcv1p_0 v1p t0 t1 t2 t3 vssa v1p vssa bpf_cap
xcv1n_0 v1n t0 t1 t2 t3 vssa v1n vssa bpf_cap
xcu1p_0 u1p t0 t1 t2 t3 vssa u1p vssa bpf_cap
xcu1p_1 u1p t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcu1n_0 u1n t0 t1 t2 t3 vssa u1n vssa bpf_cap
xcu1n_1 u1n t0 t1 t2 t3 vssa vssa vssa bpf_cap
xcv1v2p_0 v1p v2p t0b t1b t2b t3b vdda bpf_capf
xcv1v2n_0 v1n v2n t0b t1b t2b t3b vdda bpf_capf
xclamp_v1 v1p v1n cm_v1 en hold vdda vssa bpf_clamp
xclamp_u1 u1p u1n cm_u1 en hold vdda vssa bpf_clamp
xclamp_v2 v2p v2n cm_v2 en hold vdda vssa bpf_clamp
xclamp_u2 u2p u2n cm_u2 en hold vdda vssa bpf_clamp
.ends bpf_pair
