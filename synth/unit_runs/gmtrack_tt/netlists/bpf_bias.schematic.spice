* bpf_bias
.subckt bpf_bias en_bias en_cells nb vcm vbg vdda vssa
XM1 bias_off en_bias vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM2 bias_off en_bias vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM3 bias_on bias_off vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM4 bias_on bias_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM5 cells_off en_cells vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM6 cells_off en_cells vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM7 n1 n1 vssa vssa sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM8 pg n1 rs vssa sg13_lv_nmos w=16u l=0.5u ng=8 m=1
XR1 rs vssa vssa rppd w=1e-6 l=34e-6 m=1 b=0
XM9 n1 pg vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XM10 pg pg vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2 m=1
XC1 pg vssa cparasitic C=5f
XC2 n1 vssa cparasitic C=5f
XM11 st bias_off vdda vdda sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XM12 st n1 vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM13 st bias_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM14 pg st vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM15 pg bias_on vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM16 n1 bias_off vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM46 xq bias_on vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM47 nbr bias_off vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM48 xb bias_on vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM49 xb bias_off vdda vdda sg13_lv_pmos w=0.15u l=8u ng=1 m=1
XM32 da vcm sa vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XM33 db vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XR5 sa ta vssa rppd w=1e-6 l=6.4e-6 m=1 b=0
XM34 xa vdda da vssa sg13_lv_nmos w=6u l=0.15u ng=2 m=1
XM35 xb vdda db vssa sg13_lv_nmos w=6u l=0.15u ng=2 m=1
XM36 ta nbr vssa vssa sg13_lv_nmos w=26u l=0.5u ng=13 m=1
XM37 xa xa vdda vdda sg13_lv_pmos w=24u l=0.15u ng=4 m=1
XM38 xb xa vdda vdda sg13_lv_pmos w=48u l=0.15u ng=8 m=1
XC4 ta vssa cparasitic C=5f
XC5 xb vssa cparasitic C=5f
XM39 xq xb so vssa sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM40 xd xa so vssa sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XM41 xd xd vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XM42 xq xd vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XM43 so n1 vssa vssa sg13_lv_nmos w=8u l=0.5u ng=4 m=1
XC6 vdda xq cap_cmim w=10e-6 l=10e-6 m=1
XC7 xq vssa cparasitic C=5f
XM44 nbr xq vdda vdda sg13_lv_pmos w=8u l=0.5u ng=2 m=1
XM45 nbr nbr vssa vssa sg13_lv_nmos w=8u l=0.5u ng=4 m=1
XM17 nbf xq vdda vdda sg13_lv_pmos w=80u l=0.5u ng=20 m=1
XM18 nbf cells_off nb vdda sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XM19 nb nb vssa vssa sg13_lv_nmos w=80u l=0.5u ng=40 m=1
XM20 nb cells_off vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM21 nb bias_off vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XC8 nbr vssa cparasitic C=5f
XM22 v2 pg vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM28 v2 v2 va vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM29 va va vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM30 vcm v2 vw vssa sg13_lv_nmos w=16u l=0.5u ng=8 m=1
XR4 vw vssa vssa rppd w=1e-6 l=28.6e-6 m=1 b=0
XM23 vcm n1 vssa vssa sg13_lv_nmos w=2.4u l=0.5u ng=1 m=1
XM31 cmt bias_off vdda vdda sg13_lv_pmos w=16u l=0.13u ng=4 m=1
XR2 cmt vbg vssa rppd w=1e-6 l=7.1e-6 m=1 b=0
XR3 vbg vcm vssa rppd w=1e-6 l=10.6e-6 m=1 b=0
XM24 vcm bias_off vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XC3 vcm vssa cparasitic C=5f
.ends bpf_bias
