* bpf_capm
.subckt bpf_capm a t0 t1 t2 t3 vssa cside=1.5 wcap=1
XC0 a n0 cap_cmim w='cside*1u' l='cside*1u' m=1
XM4 n0 a n0 vssa sg13_lv_nmos w='1*wcap*1u' l=0.5u ng=1 m=1
XM0 n0 t0 vssa vssa sg13_lv_nmos w='2*max(0.15, 0.06*(1.5*cside*cside + 6.5*wcap))*1u' l=0.13u ng=2 m=1
XC4 n0 vssa cparasitic C=0.1f
XC1 a n1 cap_cmim w='cside*1u' l='cside*1u' m=2
XM5 n1 a n1 vssa sg13_lv_nmos w='2*wcap*1u' l=0.5u ng=2 m=1
XM1 n1 t1 vssa vssa sg13_lv_nmos w='4*max(0.15, 0.06*(1.5*cside*cside + 6.5*wcap))*1u' l=0.13u ng=4 m=1
XC5 n1 vssa cparasitic C=0.2f
XC2 a n2 cap_cmim w='cside*1u' l='cside*1u' m=4
XM6 n2 a n2 vssa sg13_lv_nmos w='4*wcap*1u' l=0.5u ng=4 m=1
XM2 n2 t2 vssa vssa sg13_lv_nmos w='8*max(0.15, 0.06*(1.5*cside*cside + 6.5*wcap))*1u' l=0.13u ng=8 m=1
XC6 n2 vssa cparasitic C=0.4f
XC3 a n3 cap_cmim w='cside*1u' l='cside*1u' m=8
XM7 n3 a n3 vssa sg13_lv_nmos w='8*wcap*1u' l=0.5u ng=8 m=1
XM3 n3 t3 vssa vssa sg13_lv_nmos w='16*max(0.15, 0.06*(1.5*cside*cside + 6.5*wcap))*1u' l=0.13u ng=16 m=1
XC7 n3 vssa cparasitic C=0.8f
.ends bpf_capm
