* bpf_gmh
.subckt bpf_gmh inp inn outp outn cmg nb vdda vssa
XM1 d1 inp tail vssa sg13_lv_nmos w=3.5u l=0.13u ng=2 m=1
XM2 d2 inn tail vssa sg13_lv_nmos w=3.5u l=0.13u ng=2 m=1
XM0 tail nb vssa vssa sg13_lv_nmos w=13u l=0.5u ng=6 m=1
XM3 outn vdda d1 vssa sg13_lv_nmos w=3u l=0.15u ng=2 m=1
XM4 outp vdda d2 vssa sg13_lv_nmos w=3u l=0.15u ng=2 m=1
XM5 outp cmg vdda vdda sg13_lv_pmos w=18u l=0.75u ng=3 m=1
XM6 outn cmg vdda vdda sg13_lv_pmos w=18u l=0.75u ng=3 m=1
XC3 tail vssa cparasitic C=1.5f
XC4 d1 vssa cparasitic C=1f
XC5 d2 vssa cparasitic C=1f
.ends bpf_gmh
