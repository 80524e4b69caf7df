* bpf_clamp
.subckt bpf_clamp p n cmg en hold vdda vssa
XM1 en_off en vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM2 en_off en vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 en_on en_off vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM4 en_on en_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM5 hold_off hold vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM6 hold_off hold vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM7 hold_on hold_off vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM8 hold_on hold_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM9 p en_off vssa vssa sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XM10 n en_off vssa vssa sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XM11 cmg en_on vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM12 p hold_on n vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XM13 p hold_off n vdda sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
.ends bpf_clamp
