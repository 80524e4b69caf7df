* bpf_cap extracted alone, case for tests/test_pair_loads.py; b0 to b3 are the bit plates
.subckt bpf_cap_alone fbot fixed a t0 t1 t2 t3 vssa
X0 a b0 cap_cmim l=1.52u w=1.52u
X1 a b1 cap_cmim l=1.52u w=1.52u
X2 a b2 cap_cmim l=1.52u w=1.52u
X3 a b3 cap_cmim l=1.52u w=1.52u
X4 fixed fbot cap_cmim l=6.71u w=6.71u
X5 b0 t0 vssa vssa sg13_lv_nmos w=0.2u l=0.13u
X6 b1 t1 vssa vssa sg13_lv_nmos w=0.4u l=0.13u
X7 b2 t2 vssa vssa sg13_lv_nmos w=0.8u l=0.13u
X8 b3 t3 vssa vssa sg13_lv_nmos w=1.6u l=0.13u
C0 a vssa 4f
C1 a b0 1f
C2 a fixed 0.5f
C3 a t3 1f
C4 b0 vssa 0.3f
.ends
