* bpf_capf extracted alone, case for tests/test_pair_loads.py; p0 to p3 are the bit plates
.subckt bpf_capf_alone a t0b t1b t2b t3b vdda b
X0 a p0 cap_cmim l=1.52u w=1.52u
X1 a p1 cap_cmim l=1.52u w=1.52u
X2 a p2 cap_cmim l=1.52u w=1.52u
X3 a p3 cap_cmim l=1.52u w=1.52u
X4 a b cap_cmim l=6.71u w=6.71u
X5 p0 t0b b vdda sg13_lv_pmos w=0.4u l=0.13u
X6 p1 t1b b vdda sg13_lv_pmos w=0.8u l=0.13u
X7 p2 t2b b vdda sg13_lv_pmos w=1.6u l=0.13u
X8 p3 t3b b vdda sg13_lv_pmos w=3.2u l=0.13u
C0 a b 2f
C1 a vdda 1f
C2 b vdda 1f
C3 b p0 0.5f
C4 a p3 2f
.ends
