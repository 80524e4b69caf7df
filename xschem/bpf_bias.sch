v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bpf_bias.sch : constant-gm bias referenced to rppd
============================================================} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=en_bias}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=en_cells}
C {opin.sym} -400 -320 0 0 {name=p3 lab=nb}
C {opin.sym} -400 -290 0 0 {name=p4 lab=vcm}
C {opin.sym} -400 -260 0 0 {name=p5 lab=vbg}
C {iopin.sym} -400 -230 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=vssa}
T {---- enable restore ----} -400 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=en_bias}
C {lab_pin.sym} -180 30 0 1 {name=l3 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} -180 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {restores en_bias to vdda levels} -240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l5 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 40 0 0 0 {name=l6 sig_type=std_logic lab=en_bias}
C {lab_pin.sym} 80 30 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {minimum inverter} 20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {second stage, true polarity} 280 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l13 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 560 0 0 0 {name=l14 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 600 30 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 600 0 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {minimum inverter} 540 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=en_cells}
C {lab_pin.sym} 860 30 0 1 {name=l19 sig_type=std_logic lab=cells_off}
C {lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {restores en_cells to vdda levels} 800 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=cells_off}
C {lab_pin.sym} 1080 0 0 0 {name=l22 sig_type=std_logic lab=en_cells}
C {lab_pin.sym} 1120 30 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {minimum inverter} 1060 50 0 0 0.15 0.15 {}
T {---- constant-gm core ----} -400 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 260 0 0 {name=M7 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 230 0 1 {name=l25 sig_type=std_logic lab=n1}
C {lab_pin.sym} -220 260 0 0 {name=l26 sig_type=std_logic lab=n1}
C {lab_pin.sym} -180 290 0 1 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -180 260 0 1 {name=l28 sig_type=std_logic lab=vssa}
T {two reference units at 10 uA} -240 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 260 0 0 {name=M8 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 230 0 1 {name=l29 sig_type=std_logic lab=pg}
C {lab_pin.sym} 40 260 0 0 {name=l30 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 290 0 1 {name=l31 sig_type=std_logic lab=rs}
C {lab_pin.sym} 80 260 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {K = 4 against M7} 20 310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 260 0 0 {name=R1 w=1e-6 l=34e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 230 0 1 {name=l33 sig_type=std_logic lab=rs}
C {lab_pin.sym} 320 290 0 1 {name=l34 sig_type=std_logic lab=vssa}
T {sets gm of M7, close to 1/R} 280 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 260 0 0 {name=M9 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 230 0 1 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 260 0 0 {name=l36 sig_type=std_logic lab=pg}
C {lab_pin.sym} 600 290 0 1 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 260 0 1 {name=l38 sig_type=std_logic lab=vdda}
T {unit PMOS mirror, 10 uA} 540 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M10 l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l39 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 260 0 0 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 290 0 1 {name=l41 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 260 0 1 {name=l42 sig_type=std_logic lab=vdda}
T {diode of the PMOS mirror} 800 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 260 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 230 0 1 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1100 290 0 1 {name=l44 sig_type=std_logic lab=vssa}
T {wire load of the pg line} 1060 310 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 260 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 230 0 1 {name=l45 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1360 290 0 1 {name=l46 sig_type=std_logic lab=vssa}
T {wire load of the n1 line} 1320 310 0 0 0.15 0.15 {}
T {---- start-up and power-down ----} -400 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 520 0 0 {name=M11 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 490 0 1 {name=l47 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 520 0 0 {name=l48 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} -180 550 0 1 {name=l49 sig_type=std_logic lab=st}
C {lab_pin.sym} -180 520 0 1 {name=l50 sig_type=std_logic lab=vdda}
T {weak pull-up, under 1 uA} -240 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 520 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 490 0 1 {name=l51 sig_type=std_logic lab=st}
C {lab_pin.sym} 40 520 0 0 {name=l52 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 550 0 1 {name=l53 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 520 0 1 {name=l54 sig_type=std_logic lab=vssa}
T {senses the core running} 20 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 490 0 1 {name=l55 sig_type=std_logic lab=st}
C {lab_pin.sym} 300 520 0 0 {name=l56 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 340 550 0 1 {name=l57 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 340 520 0 1 {name=l58 sig_type=std_logic lab=vssa}
T {holds st low when off} 280 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 520 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l59 sig_type=std_logic lab=pg}
C {lab_pin.sym} 560 520 0 0 {name=l60 sig_type=std_logic lab=st}
C {lab_pin.sym} 600 550 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 600 520 0 1 {name=l62 sig_type=std_logic lab=vssa}
T {pulls pg down until n1 rises} 540 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l63 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 520 0 0 {name=l64 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 860 550 0 1 {name=l65 sig_type=std_logic lab=pg}
C {lab_pin.sym} 860 520 0 1 {name=l66 sig_type=std_logic lab=vdda}
T {pulls pg to vdda when off} 800 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l67 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1080 520 0 0 {name=l68 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1120 550 0 1 {name=l69 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 520 0 1 {name=l70 sig_type=std_logic lab=vssa}
T {pulls n1 to vssa when off} 1060 570 0 0 0.15 0.15 {}
T {---- nb driver ----} -400 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 780 0 0 {name=M17 l=0.5u w=80u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 750 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 780 0 0 {name=l72 sig_type=std_logic lab=pg}
C {lab_pin.sym} -180 810 0 1 {name=l73 sig_type=std_logic lab=nbf}
C {lab_pin.sym} -180 780 0 1 {name=l74 sig_type=std_logic lab=vdda}
T {20 x M10, charges 7 pF fast} -240 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 780 0 0 {name=M18 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 750 0 1 {name=l75 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 40 780 0 0 {name=l76 sig_type=std_logic lab=cells_off}
C {lab_pin.sym} 80 810 0 1 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 780 0 1 {name=l78 sig_type=std_logic lab=vdda}
T {en_cells switch, small drop} 20 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=M19 l=0.5u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l79 sig_type=std_logic lab=nb}
C {lab_pin.sym} 300 780 0 0 {name=l80 sig_type=std_logic lab=nb}
C {lab_pin.sym} 340 810 0 1 {name=l81 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 340 780 0 1 {name=l82 sig_type=std_logic lab=vssa}
T {reference density, 5 uA a unit} 280 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 780 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 750 0 1 {name=l83 sig_type=std_logic lab=nb}
C {lab_pin.sym} 560 780 0 0 {name=l84 sig_type=std_logic lab=cells_off}
C {lab_pin.sym} 600 810 0 1 {name=l85 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 600 780 0 1 {name=l86 sig_type=std_logic lab=vssa}
T {holds nb at vssa, cells off} 540 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l87 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 780 0 0 {name=l88 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 860 810 0 1 {name=l89 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 780 0 1 {name=l90 sig_type=std_logic lab=vssa}
T {holds nb at vssa, bias off} 800 830 0 0 0.15 0.15 {}
T {---- vcm and vbg ----} -400 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1040 0 0 {name=M22 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1010 0 1 {name=l91 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 1040 0 0 {name=l92 sig_type=std_logic lab=pg}
C {lab_pin.sym} -180 1070 0 1 {name=l93 sig_type=std_logic lab=v2}
C {lab_pin.sym} -180 1040 0 1 {name=l94 sig_type=std_logic lab=vdda}
T {5 uA into the two-diode stack} -240 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1040 0 0 {name=M28 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1010 0 1 {name=l95 sig_type=std_logic lab=v2}
C {lab_pin.sym} 40 1040 0 0 {name=l96 sig_type=std_logic lab=v2}
C {lab_pin.sym} 80 1070 0 1 {name=l97 sig_type=std_logic lab=va}
C {lab_pin.sym} 80 1040 0 1 {name=l98 sig_type=std_logic lab=vssa}
T {upper diode, reference density} 20 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1040 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l99 sig_type=std_logic lab=va}
C {lab_pin.sym} 300 1040 0 0 {name=l100 sig_type=std_logic lab=va}
C {lab_pin.sym} 340 1070 0 1 {name=l101 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 340 1040 0 1 {name=l102 sig_type=std_logic lab=vssa}
T {lower diode, reference density} 280 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1040 0 0 {name=M30 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1010 0 1 {name=l103 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 560 1040 0 0 {name=l104 sig_type=std_logic lab=v2}
C {lab_pin.sym} 600 1070 0 1 {name=l105 sig_type=std_logic lab=vw}
C {lab_pin.sym} 600 1040 0 1 {name=l106 sig_type=std_logic lab=vssa}
T {copies one Vgs onto R4, 52 uA} 540 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1040 0 0 {name=R4 w=1e-6 l=28.6e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1010 0 1 {name=l107 sig_type=std_logic lab=vw}
C {lab_pin.sym} 840 1070 0 1 {name=l108 sig_type=std_logic lab=vssa}
T {Vgs/R4 share of the drop} 800 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1040 0 0 {name=M23 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1010 0 1 {name=l109 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1080 1040 0 0 {name=l110 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 1070 0 1 {name=l111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 1040 0 1 {name=l112 sig_type=std_logic lab=vssa}
T {constant-gm share of the drop} 1060 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1040 0 0 {name=M31 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1010 0 1 {name=l113 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 1040 0 0 {name=l114 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1380 1070 0 1 {name=l115 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 1380 1040 0 1 {name=l116 sig_type=std_logic lab=vdda}
T {switch, drop under 5 mV} 1320 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1620 1040 0 0 {name=R2 w=1e-6 l=7.1e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 1010 0 1 {name=l117 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 1620 1070 0 1 {name=l118 sig_type=std_logic lab=vbg}
T {upper tap, 0.1 V below vdda} 1580 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1880 1040 0 0 {name=R3 w=1e-6 l=10.6e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 1010 0 1 {name=l119 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1880 1070 0 1 {name=l120 sig_type=std_logic lab=vcm}
T {rest of the 0.25 V replica drop} 1840 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1040 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1010 0 1 {name=l121 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 1040 0 0 {name=l122 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 2160 1070 0 1 {name=l123 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2160 1040 0 1 {name=l124 sig_type=std_logic lab=vssa}
T {vcm to vssa when off} 2100 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1040 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 1010 0 1 {name=l125 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2400 1070 0 1 {name=l126 sig_type=std_logic lab=vssa}
T {wire load} 2360 1090 0 0 0.15 0.15 {}
