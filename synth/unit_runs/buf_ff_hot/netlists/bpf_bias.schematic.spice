* bpf_bias
.subckt bpf_bias en_bias en_cells nb vcm vbg vcm_in vdda vssa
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
XM47 nbi bias_off vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XM53 st2 bias_off vdda vdda sg13_lv_pmos w=0.15u l=4u ng=1 m=1
XM54 st2 nbi vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1
XM55 st2 bias_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XM56 xq st2 vssa vssa sg13_lv_nmos w=1u l=1u ng=1 m=1
XM50 cells_on cells_off vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XM51 cells_on cells_off vssa vssa sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMA[19] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[18] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[17] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[16] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[15] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[14] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[13] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[12] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[11] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[10] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[9] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[8] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[7] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[6] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[5] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[4] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[3] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[2] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[1] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMA[0] da vcm ta vssa sg13_lv_nmos w=7u l=0.13u ng=2 m=1
XMCA xa vdda da vssa sg13_lv_nmos w=120u l=0.15u ng=40 m=1
XMB[15] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[14] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[13] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[12] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[11] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[10] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[9] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[8] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[7] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[6] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[5] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[4] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[3] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[2] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[1] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMB[0] db vcm sb vssa sg13_lv_nmos w=56u l=0.13u ng=16 m=1
XMCB xb vdda db vssa sg13_lv_nmos w=30u l=0.15u ng=10 m=1
XMT[4] ta nbi vssa vssa sg13_lv_nmos w=26u l=0.5u ng=13 m=1
XMT[3] ta nbi vssa vssa sg13_lv_nmos w=26u l=0.5u ng=13 m=1
XMT[2] ta nbi vssa vssa sg13_lv_nmos w=26u l=0.5u ng=13 m=1
XMT[1] ta nbi vssa vssa sg13_lv_nmos w=26u l=0.5u ng=13 m=1
XMT[0] ta nbi vssa vssa sg13_lv_nmos w=26u l=0.5u ng=13 m=1
XC4 ta vssa cparasitic C=20f
XC9 xa vssa cparasitic C=10f
XC5 xb vssa cparasitic C=10f
XR5A[3] sb r5a vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5A[2] sb r5a vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5A[1] sb r5a vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5A[0] sb r5a vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5B[3] r5a r5b vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5B[2] r5a r5b vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5B[1] r5a r5b vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5B[0] r5a r5b vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5C[3] r5b r5c vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5C[2] r5b r5c vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5C[1] r5b r5c vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5C[0] r5b r5c vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5D[3] r5c ta vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5D[2] r5c ta vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5D[1] r5c ta vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XR5D[0] r5c ta vssa rppd w=1e-6 l=5.65e-6 m=1 b=0
XRLA0[3] vdda rla1 vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLA0[2] vdda rla1 vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLA0[1] vdda rla1 vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLA0[0] vdda rla1 vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLA1[3] rla1 xa vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLA1[2] rla1 xa vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLA1[1] rla1 xa vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLA1[0] rla1 xa vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLB0[1] vdda rlb1 vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLB0[0] vdda rlb1 vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLB1[1] rlb1 rlb2 vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLB1[0] rlb1 rlb2 vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLB2[1] rlb2 rlb3 vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLB2[0] rlb2 rlb3 vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLB3[1] rlb3 xb vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XRLB3[0] rlb3 xb vssa rppd w=1e-6 l=6.98e-6 m=1 b=0
XM39 xq xa so vssa sg13_lv_nmos w=8u l=2u ng=2 m=1
XM40 xd xb so vssa sg13_lv_nmos w=8u l=2u ng=2 m=1
XM41 xd xd vdda vdda sg13_lv_pmos w=16u l=1u ng=4 m=1
XM42 xq xd vdda vdda sg13_lv_pmos w=16u l=1u ng=4 m=1
XM43 so nbi vssa vssa sg13_lv_nmos w=16u l=0.5u ng=8 m=1
XC6 vdda xq cap_cmim w=20e-6 l=20e-6 m=1
XC7 xq vssa cparasitic C=5f
XM17 nbi xq vdda vdda sg13_lv_pmos w=160u l=1u ng=40 m=1
XM19 nbi nbi vssa vssa sg13_lv_nmos w=80u l=0.5u ng=40 m=1
XM18 nb cells_on nbi vssa sg13_lv_nmos w=10u l=0.13u ng=2 m=1
XM20 nb cells_off vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM21 nb bias_off vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XC8 nbi vssa cparasitic C=20f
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
XR6 vcm vcm_in vssa rppd w=0.5e-6 l=8.02e-6 m=1 b=0
XC11 vcm_in vssa cap_cmim w=20e-6 l=20e-6 m=1
.ends bpf_bias
