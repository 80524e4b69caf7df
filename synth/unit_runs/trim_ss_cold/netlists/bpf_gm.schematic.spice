* bpf_gm
.subckt bpf_gm inp inn outp outn cmo cmg nb vcm vdda vssa
XM1 d1 inp tail vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XM2 d2 inn tail vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XM0 tail nb vssa vssa sg13_lv_nmos w=26u l=0.5u ng=13 m=1
XM3 outn vdda d1 vssa sg13_lv_nmos w=6u l=0.15u ng=2 m=1
XM4 outp vdda d2 vssa sg13_lv_nmos w=6u l=0.15u ng=2 m=1
XM5 outp cmg vdda vdda sg13_lv_pmos w=36u l=0.75u ng=6 m=1
XM6 outn cmg vdda vdda sg13_lv_pmos w=36u l=0.75u ng=6 m=1
XM14 outp outn xt vssa sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XM15 outn outp xt vssa sg13_lv_nmos w=0.3u l=1u ng=1 m=1
XM16 xt nb vssa vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XM7 cmo cmo vdda vdda sg13_lv_pmos w=5.3u l=0.75u ng=1 m=1
XM8 vdda outp sa vssa sg13_lv_nmos w=1u l=1u ng=1 m=1
XM9 cmo vcm sa vssa sg13_lv_nmos w=1u l=1u ng=1 m=1
XM10 sa nb vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM11 vdda outn sb vssa sg13_lv_nmos w=1u l=1u ng=1 m=1
XM12 cmo vcm sb vssa sg13_lv_nmos w=1u l=1u ng=1 m=1
XM13 sb nb vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XC1 outp cmo cap_cmim w=1.6e-6 l=1.6e-6 m=1
XC2 outn cmo cap_cmim w=1.6e-6 l=1.6e-6 m=1
XC3 tail vssa cparasitic C=3f
XC4 d1 vssa cparasitic C=2f
XC5 d2 vssa cparasitic C=2f
XC6 cmo vssa cparasitic C=3f
.ends bpf_gm
