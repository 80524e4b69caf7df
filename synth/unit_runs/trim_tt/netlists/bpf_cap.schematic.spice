* bpf_cap
.subckt bpf_cap a t0 t1 t2 t3 vssa fixed fbot
XC0 fixed fbot cap_cmim w=6.71e-6 l=6.71e-6 m=1
XC1 a n0 cap_cmim w=1.525e-6 l=1.525e-6 m=1
XM0 n0 t0 vssa vssa sg13_lv_nmos w=0.4u l=0.13u ng=2 m=1
XC5 n0 vssa cparasitic C=0.1f
XC2 a n1 cap_cmim w=1.52e-6 l=1.52e-6 m=2
XM1 n1 t1 vssa vssa sg13_lv_nmos w=0.8u l=0.13u ng=4 m=1
XC6 n1 vssa cparasitic C=0.2f
XC3 a n2 cap_cmim w=1.52e-6 l=1.52e-6 m=4
XM2 n2 t2 vssa vssa sg13_lv_nmos w=1.6u l=0.13u ng=8 m=1
XC7 n2 vssa cparasitic C=0.4f
XC4 a n3 cap_cmim w=1.52e-6 l=1.52e-6 m=8
XM3 n3 t3 vssa vssa sg13_lv_nmos w=3.2u l=0.13u ng=16 m=1
XC8 n3 vssa cparasitic C=0.8f
.ends bpf_cap
