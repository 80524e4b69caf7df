* bpf_buf
.subckt bpf_buf inp inn outp outn vbg nb en vdda vssa
XM1 en_off en vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM2 en_off en vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 en_on en_off vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM4 en_on en_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM5 nb en_on nbs vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM6 nbs en_off vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XC10 inp gp cap_cmim w=23.1e-6 l=23.1e-6 m=1
XM13 bp en_off vbg vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR10 bp gp vssa rppd w=1e-6 l=34.3e-6 m=1 b=0
XM10 vdda gp outp vssa sg13_lv_nmos w=48u l=0.13u ng=8 m=1
XM11 outp nbs vssa vssa sg13_lv_nmos w=240u l=0.5u ng=60 m=1
XM12 gp en_off vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XC11 gp vssa cparasitic C=3f
XC20 inn gn cap_cmim w=23.1e-6 l=23.1e-6 m=1
XM23 bn en_off vbg vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XR20 bn gn vssa rppd w=1e-6 l=34.3e-6 m=1 b=0
XM20 vdda gn outn vssa sg13_lv_nmos w=48u l=0.13u ng=8 m=1
XM21 outn nbs vssa vssa sg13_lv_nmos w=240u l=0.5u ng=60 m=1
XM22 gn en_off vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XC21 gn vssa cparasitic C=3f
XM14 outp en_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM24 outn en_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends bpf_buf
