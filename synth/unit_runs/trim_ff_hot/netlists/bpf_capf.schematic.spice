* bpf_capf
.subckt bpf_capf a b t0b t1b t2b t3b vdda
XC0 a b cap_cmim w=6.95e-6 l=6.95e-6 m=1
XC1 a n0 cap_cmim w=1.44e-6 l=1.44e-6 m=1
XM0 b t0b n0 vdda sg13_lv_pmos w=3.6u l=0.13u ng=2 m=1
XC5 n0 vdda cparasitic C=0.1f
XC2 a n1 cap_cmim w=1.44e-6 l=1.44e-6 m=2
XM1 b t1b n1 vdda sg13_lv_pmos w=7.2u l=0.13u ng=4 m=1
XC6 n1 vdda cparasitic C=0.2f
XC3 a n2 cap_cmim w=1.44e-6 l=1.44e-6 m=4
XM2 b t2b n2 vdda sg13_lv_pmos w=14.4u l=0.13u ng=8 m=1
XC7 n2 vdda cparasitic C=0.4f
XC4 a n3 cap_cmim w=1.44e-6 l=1.44e-6 m=8
XM3 b t3b n3 vdda sg13_lv_pmos w=28.8u l=0.13u ng=16 m=1
XC8 n3 vdda cparasitic C=0.8f
.ends bpf_capf
