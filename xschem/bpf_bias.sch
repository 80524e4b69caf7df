v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bpf_bias.sch : gm-tracking bias referenced to rppd
============================================================} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=en_bias}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=en_cells}
C {opin.sym} -400 -320 0 0 {name=p3 lab=nb}
C {opin.sym} -400 -290 0 0 {name=p4 lab=vcm}
C {opin.sym} -400 -260 0 0 {name=p5 lab=vbg}
C {opin.sym} -400 -170 0 0 {name=p8 lab=vcm_in}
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
T {---- constant-gm core, vcm and amplifier reference ----} -400 150 0 0 0.3 0.3 {}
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
T {sets the core current} 280 310 0 0 0.15 0.15 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 520 0 0 {name=M46 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 490 0 1 {name=l71 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 520 0 0 {name=l72 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 1380 550 0 1 {name=l73 sig_type=std_logic lab=xq}
C {lab_pin.sym} 1380 520 0 1 {name=l74 sig_type=std_logic lab=vdda}
T {turns the nb feed off} 1320 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 520 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 490 0 1 {name=l75 sig_type=std_logic lab=nbr}
C {lab_pin.sym} 1600 520 0 0 {name=l76 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1640 550 0 1 {name=l77 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1640 520 0 1 {name=l78 sig_type=std_logic lab=vssa}
T {pulls nbr to vssa when off} 1580 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 520 0 0 {name=M48 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l79 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1860 520 0 0 {name=l80 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 1900 550 0 1 {name=l81 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1900 520 0 1 {name=l82 sig_type=std_logic lab=vdda}
T {presets xb high when off} 1840 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 520 0 0 {name=M49 l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 490 0 1 {name=l83 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2120 520 0 0 {name=l84 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 2160 550 0 1 {name=l85 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2160 520 0 1 {name=l86 sig_type=std_logic lab=vdda}
T {leaves no zero-current state} 2100 570 0 0 0.15 0.15 {}
T {---- gm replica ----} -400 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 780 0 0 {name=M32 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 750 0 1 {name=l87 sig_type=std_logic lab=da}
C {lab_pin.sym} -220 780 0 0 {name=l88 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -180 810 0 1 {name=l89 sig_type=std_logic lab=sa}
C {lab_pin.sym} -180 780 0 1 {name=l90 sig_type=std_logic lab=vssa}
T {pair device replica at I} -240 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 780 0 0 {name=M33 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 750 0 1 {name=l91 sig_type=std_logic lab=db}
C {lab_pin.sym} 40 780 0 0 {name=l92 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 80 810 0 1 {name=l93 sig_type=std_logic lab=ta}
C {lab_pin.sym} 80 780 0 1 {name=l94 sig_type=std_logic lab=vssa}
T {pair device replica at 2I} 20 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 780 0 0 {name=R5 w=1e-6 l=6.4e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 750 0 1 {name=l95 sig_type=std_logic lab=sa}
C {lab_pin.sym} 320 810 0 1 {name=l96 sig_type=std_logic lab=ta}
T {G = 1/R5 at the pair current} 280 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 780 0 0 {name=M34 l=0.15u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 750 0 1 {name=l97 sig_type=std_logic lab=xa}
C {lab_pin.sym} 560 780 0 0 {name=l98 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 810 0 1 {name=l99 sig_type=std_logic lab=da}
C {lab_pin.sym} 600 780 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {cascode replica, gate on vdda} 540 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M35 l=0.15u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l101 sig_type=std_logic lab=xb}
C {lab_pin.sym} 820 780 0 0 {name=l102 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 860 810 0 1 {name=l103 sig_type=std_logic lab=db}
C {lab_pin.sym} 860 780 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {cascode replica, gate on vdda} 800 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=M36 l=0.5u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l105 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1080 780 0 0 {name=l106 sig_type=std_logic lab=nbr}
C {lab_pin.sym} 1120 810 0 1 {name=l107 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 780 0 1 {name=l108 sig_type=std_logic lab=vssa}
T {tail replica at 3I} 1060 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 780 0 0 {name=M37 l=0.15u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 750 0 1 {name=l109 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 780 0 0 {name=l110 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1380 810 0 1 {name=l111 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1380 780 0 1 {name=l112 sig_type=std_logic lab=vdda}
T {wide, keeps the cascodes in saturation} 1320 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1620 780 0 0 {name=M38 l=0.15u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1640 750 0 1 {name=l113 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1600 780 0 0 {name=l114 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1640 810 0 1 {name=l115 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1640 780 0 1 {name=l116 sig_type=std_logic lab=vdda}
T {2 x M37} 1580 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1880 780 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 750 0 1 {name=l117 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1880 810 0 1 {name=l118 sig_type=std_logic lab=vssa}
T {wire load} 1840 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2140 780 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2140 750 0 1 {name=l119 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2140 810 0 1 {name=l120 sig_type=std_logic lab=vssa}
T {wire load} 2100 830 0 0 0.15 0.15 {}
T {---- servo amplifier ----} -400 930 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1040 0 0 {name=M39 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1010 0 1 {name=l121 sig_type=std_logic lab=xq}
C {lab_pin.sym} -220 1040 0 0 {name=l122 sig_type=std_logic lab=xb}
C {lab_pin.sym} -180 1070 0 1 {name=l123 sig_type=std_logic lab=so}
C {lab_pin.sym} -180 1040 0 1 {name=l124 sig_type=std_logic lab=vssa}
T {input on xb, inverting} -240 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1040 0 0 {name=M40 l=0.5u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1010 0 1 {name=l125 sig_type=std_logic lab=xd}
C {lab_pin.sym} 40 1040 0 0 {name=l126 sig_type=std_logic lab=xa}
C {lab_pin.sym} 80 1070 0 1 {name=l127 sig_type=std_logic lab=so}
C {lab_pin.sym} 80 1040 0 1 {name=l128 sig_type=std_logic lab=vssa}
T {input on xa} 20 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1040 0 0 {name=M41 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1010 0 1 {name=l129 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 300 1040 0 0 {name=l130 sig_type=std_logic lab=xd}
C {lab_pin.sym} 340 1070 0 1 {name=l131 sig_type=std_logic lab=xd}
C {lab_pin.sym} 340 1040 0 1 {name=l132 sig_type=std_logic lab=vdda}
T {mirror load diode} 280 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1040 0 0 {name=M42 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1010 0 1 {name=l133 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 1040 0 0 {name=l134 sig_type=std_logic lab=xd}
C {lab_pin.sym} 600 1070 0 1 {name=l135 sig_type=std_logic lab=xq}
C {lab_pin.sym} 600 1040 0 1 {name=l136 sig_type=std_logic lab=vdda}
T {mirror load} 540 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=M43 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l137 sig_type=std_logic lab=so}
C {lab_pin.sym} 820 1040 0 0 {name=l138 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 1070 0 1 {name=l139 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 1040 0 1 {name=l140 sig_type=std_logic lab=vssa}
T {20 uA tail from the core} 800 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1040 0 0 {name=C6 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 1 {name=l141 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1100 1070 0 1 {name=l142 sig_type=std_logic lab=xq}
T {dominant pole on xq} 1060 1090 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1040 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 1010 0 1 {name=l143 sig_type=std_logic lab=xq}
C {lab_pin.sym} 1360 1070 0 1 {name=l144 sig_type=std_logic lab=vssa}
T {wire load} 1320 1090 0 0 0.15 0.15 {}
T {---- nb driver ----} -400 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1300 0 0 {name=M44 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1270 0 1 {name=l145 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 1300 0 0 {name=l146 sig_type=std_logic lab=xq}
C {lab_pin.sym} -180 1330 0 1 {name=l147 sig_type=std_logic lab=nbr}
C {lab_pin.sym} -180 1300 0 1 {name=l148 sig_type=std_logic lab=vdda}
T {local feed, 1/10 of M17} -240 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1300 0 0 {name=M45 l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1270 0 1 {name=l149 sig_type=std_logic lab=nbr}
C {lab_pin.sym} 40 1300 0 0 {name=l150 sig_type=std_logic lab=nbr}
C {lab_pin.sym} 80 1330 0 1 {name=l151 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 1300 0 1 {name=l152 sig_type=std_logic lab=vssa}
T {1/10 of M19} 20 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1300 0 0 {name=M17 l=0.5u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1270 0 1 {name=l153 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 300 1300 0 0 {name=l154 sig_type=std_logic lab=xq}
C {lab_pin.sym} 340 1330 0 1 {name=l155 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 340 1300 0 1 {name=l156 sig_type=std_logic lab=vdda}
T {feeds nb, charges 8 pF fast} 280 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1300 0 0 {name=M18 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1270 0 1 {name=l157 sig_type=std_logic lab=nb}
C {lab_pin.sym} 560 1300 0 0 {name=l158 sig_type=std_logic lab=cells_off}
C {lab_pin.sym} 600 1330 0 1 {name=l159 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 600 1300 0 1 {name=l160 sig_type=std_logic lab=vdda}
T {en_cells switch, small drop} 540 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=M19 l=0.5u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1270 0 1 {name=l161 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 1300 0 0 {name=l162 sig_type=std_logic lab=nb}
C {lab_pin.sym} 860 1330 0 1 {name=l163 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 1300 0 1 {name=l164 sig_type=std_logic lab=vssa}
T {reference density, 40 units} 800 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 1 {name=l165 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1080 1300 0 0 {name=l166 sig_type=std_logic lab=cells_off}
C {lab_pin.sym} 1120 1330 0 1 {name=l167 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 1300 0 1 {name=l168 sig_type=std_logic lab=vssa}
T {holds nb at vssa, cells off} 1060 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1300 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1270 0 1 {name=l169 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1340 1300 0 0 {name=l170 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1380 1330 0 1 {name=l171 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1380 1300 0 1 {name=l172 sig_type=std_logic lab=vssa}
T {holds nb at vssa, bias off} 1320 1350 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1620 1300 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l173 sig_type=std_logic lab=nbr}
C {lab_pin.sym} 1620 1330 0 1 {name=l174 sig_type=std_logic lab=vssa}
T {wire load} 1580 1350 0 0 0.15 0.15 {}
T {---- vcm and vbg ----} -400 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1560 0 0 {name=M22 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1530 0 1 {name=l175 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 1560 0 0 {name=l176 sig_type=std_logic lab=pg}
C {lab_pin.sym} -180 1590 0 1 {name=l177 sig_type=std_logic lab=v2}
C {lab_pin.sym} -180 1560 0 1 {name=l178 sig_type=std_logic lab=vdda}
T {5 uA into the two-diode stack} -240 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1560 0 0 {name=M28 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1530 0 1 {name=l179 sig_type=std_logic lab=v2}
C {lab_pin.sym} 40 1560 0 0 {name=l180 sig_type=std_logic lab=v2}
C {lab_pin.sym} 80 1590 0 1 {name=l181 sig_type=std_logic lab=va}
C {lab_pin.sym} 80 1560 0 1 {name=l182 sig_type=std_logic lab=vssa}
T {upper diode} 20 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1530 0 1 {name=l183 sig_type=std_logic lab=va}
C {lab_pin.sym} 300 1560 0 0 {name=l184 sig_type=std_logic lab=va}
C {lab_pin.sym} 340 1590 0 1 {name=l185 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 340 1560 0 1 {name=l186 sig_type=std_logic lab=vssa}
T {lower diode} 280 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1560 0 0 {name=M30 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1530 0 1 {name=l187 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 560 1560 0 0 {name=l188 sig_type=std_logic lab=v2}
C {lab_pin.sym} 600 1590 0 1 {name=l189 sig_type=std_logic lab=vw}
C {lab_pin.sym} 600 1560 0 1 {name=l190 sig_type=std_logic lab=vssa}
T {copies one Vgs onto R4, 52 uA} 540 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1560 0 0 {name=R4 w=1e-6 l=28.6e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1530 0 1 {name=l191 sig_type=std_logic lab=vw}
C {lab_pin.sym} 840 1590 0 1 {name=l192 sig_type=std_logic lab=vssa}
T {Vgs/R4 share of the drop} 800 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1560 0 0 {name=M23 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1530 0 1 {name=l193 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1080 1560 0 0 {name=l194 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 1590 0 1 {name=l195 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 1560 0 1 {name=l196 sig_type=std_logic lab=vssa}
T {constant-gm share of the drop} 1060 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1560 0 0 {name=M31 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1530 0 1 {name=l197 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 1560 0 0 {name=l198 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1380 1590 0 1 {name=l199 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 1380 1560 0 1 {name=l200 sig_type=std_logic lab=vdda}
T {switch, drop under 5 mV} 1320 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1620 1560 0 0 {name=R2 w=1e-6 l=7.1e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 1530 0 1 {name=l201 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 1620 1590 0 1 {name=l202 sig_type=std_logic lab=vbg}
T {upper tap, 0.1 V below vdda} 1580 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1880 1560 0 0 {name=R3 w=1e-6 l=10.6e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 1530 0 1 {name=l203 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1880 1590 0 1 {name=l204 sig_type=std_logic lab=vcm}
T {rest of the 0.25 V drop} 1840 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1560 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1530 0 1 {name=l205 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 1560 0 0 {name=l206 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 2160 1590 0 1 {name=l207 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2160 1560 0 1 {name=l208 sig_type=std_logic lab=vssa}
T {vcm to vssa when off} 2100 1610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1560 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 1530 0 1 {name=l209 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2400 1590 0 1 {name=l210 sig_type=std_logic lab=vssa}
T {wire load} 2360 1610 0 0 0.15 0.15 {}
T {---- input common-mode tap ----} -400 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 1810 0 0 {name=R6 w=0.5e-6 l=8.02e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 1780 0 1 {name=l211 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -200 1840 0 1 {name=l212 sig_type=std_logic lab=vcm_in}
T {as the gate returns, keeps their charge off vcm} -240 1860 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 60 1810 0 0 {name=C11 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 1780 0 1 {name=l213 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 60 1840 0 1 {name=l214 sig_type=std_logic lab=vssa}
T {0.6 pF, filters input common mode} 20 1860 0 0 0.15 0.15 {}
