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
C {lab_pin.sym} 1380 490 0 1 {name=l1001 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 520 0 0 {name=l1002 sig_type=std_logic lab=bias_on}
C {lab_pin.sym} 1380 550 0 1 {name=l1003 sig_type=std_logic lab=xq}
C {lab_pin.sym} 1380 520 0 1 {name=l1004 sig_type=std_logic lab=vdda}
T {turns the nb feed off} 1320 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 520 0 0 {name=M47 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 490 0 1 {name=l1005 sig_type=std_logic lab=nbi}
C {lab_pin.sym} 1600 520 0 0 {name=l1006 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1640 550 0 1 {name=l1007 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1640 520 0 1 {name=l1008 sig_type=std_logic lab=vssa}
T {pulls nbi to vssa when off} 1580 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 520 0 0 {name=M53 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l1009 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1860 520 0 0 {name=l1010 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1900 550 0 1 {name=l1011 sig_type=std_logic lab=st2}
C {lab_pin.sym} 1900 520 0 1 {name=l1012 sig_type=std_logic lab=vdda}
T {weak pull-up, under 1 uA} 1840 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 520 0 0 {name=M54 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 490 0 1 {name=l1013 sig_type=std_logic lab=st2}
C {lab_pin.sym} 2120 520 0 0 {name=l1014 sig_type=std_logic lab=nbi}
C {lab_pin.sym} 2160 550 0 1 {name=l1015 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2160 520 0 1 {name=l1016 sig_type=std_logic lab=vssa}
T {senses nbi, one reference unit} 2100 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 520 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 490 0 1 {name=l1017 sig_type=std_logic lab=st2}
C {lab_pin.sym} 2380 520 0 0 {name=l1018 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 2420 550 0 1 {name=l1019 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2420 520 0 1 {name=l1020 sig_type=std_logic lab=vssa}
T {holds st2 low when off} 2360 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 520 0 0 {name=M56 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2680 490 0 1 {name=l1021 sig_type=std_logic lab=xq}
C {lab_pin.sym} 2640 520 0 0 {name=l1022 sig_type=std_logic lab=st2}
C {lab_pin.sym} 2680 550 0 1 {name=l1023 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2680 520 0 1 {name=l1024 sig_type=std_logic lab=vssa}
T {pulls xq down until nbi rises} 2620 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 520 0 0 {name=M50 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 490 0 1 {name=l1025 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2900 520 0 0 {name=l1026 sig_type=std_logic lab=cells_off}
C {lab_pin.sym} 2940 550 0 1 {name=l1027 sig_type=std_logic lab=cells_on}
C {lab_pin.sym} 2940 520 0 1 {name=l1028 sig_type=std_logic lab=vdda}
T {en_cells, true polarity} 2880 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 520 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3200 490 0 1 {name=l1029 sig_type=std_logic lab=cells_on}
C {lab_pin.sym} 3160 520 0 0 {name=l1030 sig_type=std_logic lab=cells_off}
C {lab_pin.sym} 3200 550 0 1 {name=l1031 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 3200 520 0 1 {name=l1032 sig_type=std_logic lab=vssa}
T {minimum inverter} 3140 570 0 0 0.15 0.15 {}
T {---- gm replica ----} -400 670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 780 0 0 {name=MA[19:0] l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 750 0 1 {name=l1033 sig_type=std_logic lab=da}
C {lab_pin.sym} -220 780 0 0 {name=l1034 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -180 810 0 1 {name=l1035 sig_type=std_logic lab=ta}
C {lab_pin.sym} -180 780 0 1 {name=l1036 sig_type=std_logic lab=vssa}
T {20 pair copies at 0.4 of the unit density} -240 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 780 0 0 {name=MCA l=0.15u w=120u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 750 0 1 {name=l1037 sig_type=std_logic lab=xa}
C {lab_pin.sym} 40 780 0 0 {name=l1038 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 810 0 1 {name=l1039 sig_type=std_logic lab=da}
C {lab_pin.sym} 80 780 0 1 {name=l1040 sig_type=std_logic lab=vssa}
T {20 cascode copies, gate on vdda} 20 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 780 0 0 {name=MB[15:0] l=0.13u w=56u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 750 0 1 {name=l1041 sig_type=std_logic lab=db}
C {lab_pin.sym} 300 780 0 0 {name=l1042 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 340 810 0 1 {name=l1043 sig_type=std_logic lab=sb}
C {lab_pin.sym} 340 780 0 1 {name=l1044 sig_type=std_logic lab=vssa}
T {128 copies in groups of 8, density 1/25.6 of A} 280 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 780 0 0 {name=MCB l=0.15u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 750 0 1 {name=l1045 sig_type=std_logic lab=xb}
C {lab_pin.sym} 560 780 0 0 {name=l1046 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 810 0 1 {name=l1047 sig_type=std_logic lab=db}
C {lab_pin.sym} 600 780 0 1 {name=l1048 sig_type=std_logic lab=vssa}
T {cascode at the density of MCA} 540 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=MT[4:0] l=0.5u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l1049 sig_type=std_logic lab=ta}
C {lab_pin.sym} 820 780 0 0 {name=l1050 sig_type=std_logic lab=nbi}
C {lab_pin.sym} 860 810 0 1 {name=l1051 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 780 0 1 {name=l1052 sig_type=std_logic lab=vssa}
T {5 unit tail copies on nbi} 800 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 780 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 750 0 1 {name=l1053 sig_type=std_logic lab=ta}
C {lab_pin.sym} 1100 810 0 1 {name=l1054 sig_type=std_logic lab=vssa}
T {wire load} 1060 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 780 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1360 750 0 1 {name=l1055 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1360 810 0 1 {name=l1056 sig_type=std_logic lab=vssa}
T {wire load} 1320 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1620 780 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1620 750 0 1 {name=l1057 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1620 810 0 1 {name=l1058 sig_type=std_logic lab=vssa}
T {wire load} 1580 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -200 1000 0 0 {name=R5A[3:0] w=1e-6 l=5.65e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 970 0 1 {name=l1059 sig_type=std_logic lab=sb}
C {lab_pin.sym} -200 1030 0 1 {name=l1060 sig_type=std_logic lab=r5a}
T {R5, 4 x 4 segments, sets G} -240 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 60 1000 0 0 {name=R5B[3:0] w=1e-6 l=5.65e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 970 0 1 {name=l1061 sig_type=std_logic lab=r5a}
C {lab_pin.sym} 60 1030 0 1 {name=l1062 sig_type=std_logic lab=r5b}
T {R5} 20 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 1000 0 0 {name=R5C[3:0] w=1e-6 l=5.65e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 970 0 1 {name=l1063 sig_type=std_logic lab=r5b}
C {lab_pin.sym} 320 1030 0 1 {name=l1064 sig_type=std_logic lab=r5c}
T {R5} 280 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 580 1000 0 0 {name=R5D[3:0] w=1e-6 l=5.65e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 970 0 1 {name=l1065 sig_type=std_logic lab=r5c}
C {lab_pin.sym} 580 1030 0 1 {name=l1066 sig_type=std_logic lab=ta}
T {R5} 540 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1000 0 0 {name=RLA0[3:0] w=1e-6 l=6.98e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 970 0 1 {name=l1067 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 840 1030 0 1 {name=l1068 sig_type=std_logic lab=rla1}
T {load of A, 2 x 4 segments} 800 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1100 1000 0 0 {name=RLA1[3:0] w=1e-6 l=6.98e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 970 0 1 {name=l1069 sig_type=std_logic lab=rla1}
C {lab_pin.sym} 1100 1030 0 1 {name=l1070 sig_type=std_logic lab=xa}
T {load of A} 1060 1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -200 1200 0 0 {name=RLB0[1:0] w=1e-6 l=6.98e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 1170 0 1 {name=l1071 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -200 1230 0 1 {name=l1072 sig_type=std_logic lab=rlb1}
T {4 x RLA, so I(A) = 4 I(B)} -240 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 60 1200 0 0 {name=RLB1[1:0] w=1e-6 l=6.98e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 1170 0 1 {name=l1073 sig_type=std_logic lab=rlb1}
C {lab_pin.sym} 60 1230 0 1 {name=l1074 sig_type=std_logic lab=rlb2}
T {load of B} 20 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 1200 0 0 {name=RLB2[1:0] w=1e-6 l=6.98e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 1170 0 1 {name=l1075 sig_type=std_logic lab=rlb2}
C {lab_pin.sym} 320 1230 0 1 {name=l1076 sig_type=std_logic lab=rlb3}
T {load of B} 280 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 580 1200 0 0 {name=RLB3[1:0] w=1e-6 l=6.98e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 1170 0 1 {name=l1077 sig_type=std_logic lab=rlb3}
C {lab_pin.sym} 580 1230 0 1 {name=l1078 sig_type=std_logic lab=xb}
T {load of B} 540 1250 0 0 0.15 0.15 {}
T {---- servo amplifier ----} -400 1350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1460 0 0 {name=M39 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 1430 0 1 {name=l1079 sig_type=std_logic lab=xq}
C {lab_pin.sym} -220 1460 0 0 {name=l1080 sig_type=std_logic lab=xa}
C {lab_pin.sym} -180 1490 0 1 {name=l1081 sig_type=std_logic lab=so}
C {lab_pin.sym} -180 1460 0 1 {name=l1082 sig_type=std_logic lab=vssa}
T {input on xa, large for offset} -240 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1460 0 0 {name=M40 l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1430 0 1 {name=l1083 sig_type=std_logic lab=xd}
C {lab_pin.sym} 40 1460 0 0 {name=l1084 sig_type=std_logic lab=xb}
C {lab_pin.sym} 80 1490 0 1 {name=l1085 sig_type=std_logic lab=so}
C {lab_pin.sym} 80 1460 0 1 {name=l1086 sig_type=std_logic lab=vssa}
T {input on xb} 20 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1460 0 0 {name=M41 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1430 0 1 {name=l1087 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 300 1460 0 0 {name=l1088 sig_type=std_logic lab=xd}
C {lab_pin.sym} 340 1490 0 1 {name=l1089 sig_type=std_logic lab=xd}
C {lab_pin.sym} 340 1460 0 1 {name=l1090 sig_type=std_logic lab=vdda}
T {mirror load diode} 280 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 1460 0 0 {name=M42 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 1430 0 1 {name=l1091 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 1460 0 0 {name=l1092 sig_type=std_logic lab=xd}
C {lab_pin.sym} 600 1490 0 1 {name=l1093 sig_type=std_logic lab=xq}
C {lab_pin.sym} 600 1460 0 1 {name=l1094 sig_type=std_logic lab=vdda}
T {mirror load} 540 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1460 0 0 {name=M43 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1430 0 1 {name=l1095 sig_type=std_logic lab=so}
C {lab_pin.sym} 820 1460 0 0 {name=l1096 sig_type=std_logic lab=nbi}
C {lab_pin.sym} 860 1490 0 1 {name=l1097 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 1460 0 1 {name=l1098 sig_type=std_logic lab=vssa}
T {tail on nbi, 1/5 of M19} 800 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 1460 0 0 {name=C6 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1430 0 1 {name=l1099 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1100 1490 0 1 {name=l1100 sig_type=std_logic lab=xq}
T {the one dominant pole, on xq} 1060 1510 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 1460 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1360 1430 0 1 {name=l1101 sig_type=std_logic lab=xq}
C {lab_pin.sym} 1360 1490 0 1 {name=l1102 sig_type=std_logic lab=vssa}
T {wire load} 1320 1510 0 0 0.15 0.15 {}
T {---- nb driver ----} -400 1610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1720 0 0 {name=M17 l=1u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1690 0 1 {name=l1103 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 1720 0 0 {name=l1104 sig_type=std_logic lab=xq}
C {lab_pin.sym} -180 1750 0 1 {name=l1105 sig_type=std_logic lab=nbi}
C {lab_pin.sym} -180 1720 0 1 {name=l1106 sig_type=std_logic lab=vdda}
T {at the density of M41, so xq sits at xd} -240 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1720 0 0 {name=M19 l=0.5u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1690 0 1 {name=l1107 sig_type=std_logic lab=nbi}
C {lab_pin.sym} 40 1720 0 0 {name=l1108 sig_type=std_logic lab=nbi}
C {lab_pin.sym} 80 1750 0 1 {name=l1109 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 1720 0 1 {name=l1110 sig_type=std_logic lab=vssa}
T {reference density, 40 units} 20 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1720 0 0 {name=M18 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1690 0 1 {name=l1111 sig_type=std_logic lab=nb}
C {lab_pin.sym} 300 1720 0 0 {name=l1112 sig_type=std_logic lab=cells_on}
C {lab_pin.sym} 340 1750 0 1 {name=l1113 sig_type=std_logic lab=nbi}
C {lab_pin.sym} 340 1720 0 1 {name=l1114 sig_type=std_logic lab=vssa}
T {en_cells pass switch, gates only} 280 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1720 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1690 0 1 {name=l1115 sig_type=std_logic lab=nb}
C {lab_pin.sym} 560 1720 0 0 {name=l1116 sig_type=std_logic lab=cells_off}
C {lab_pin.sym} 600 1750 0 1 {name=l1117 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 600 1720 0 1 {name=l1118 sig_type=std_logic lab=vssa}
T {holds nb at vssa, cells off} 540 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1720 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1690 0 1 {name=l1119 sig_type=std_logic lab=nb}
C {lab_pin.sym} 820 1720 0 0 {name=l1120 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 860 1750 0 1 {name=l1121 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 1720 0 1 {name=l1122 sig_type=std_logic lab=vssa}
T {holds nb at vssa, bias off} 800 1770 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1720 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 1690 0 1 {name=l1123 sig_type=std_logic lab=nbi}
C {lab_pin.sym} 1100 1750 0 1 {name=l1124 sig_type=std_logic lab=vssa}
T {wire load} 1060 1770 0 0 0.15 0.15 {}
T {---- vcm and vbg ----} -400 1870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1980 0 0 {name=M22 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 1950 0 1 {name=l175 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 1980 0 0 {name=l176 sig_type=std_logic lab=pg}
C {lab_pin.sym} -180 2010 0 1 {name=l177 sig_type=std_logic lab=v2}
C {lab_pin.sym} -180 1980 0 1 {name=l178 sig_type=std_logic lab=vdda}
T {5 uA into the two-diode stack} -240 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 1980 0 0 {name=M28 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1950 0 1 {name=l179 sig_type=std_logic lab=v2}
C {lab_pin.sym} 40 1980 0 0 {name=l180 sig_type=std_logic lab=v2}
C {lab_pin.sym} 80 2010 0 1 {name=l181 sig_type=std_logic lab=va}
C {lab_pin.sym} 80 1980 0 1 {name=l182 sig_type=std_logic lab=vssa}
T {upper diode} 20 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1980 0 0 {name=M29 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1950 0 1 {name=l183 sig_type=std_logic lab=va}
C {lab_pin.sym} 300 1980 0 0 {name=l184 sig_type=std_logic lab=va}
C {lab_pin.sym} 340 2010 0 1 {name=l185 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 340 1980 0 1 {name=l186 sig_type=std_logic lab=vssa}
T {lower diode} 280 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1980 0 0 {name=M30 l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 1950 0 1 {name=l187 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 560 1980 0 0 {name=l188 sig_type=std_logic lab=v2}
C {lab_pin.sym} 600 2010 0 1 {name=l189 sig_type=std_logic lab=vw}
C {lab_pin.sym} 600 1980 0 1 {name=l190 sig_type=std_logic lab=vssa}
T {copies one Vgs onto R4, 52 uA} 540 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 1980 0 0 {name=R4 w=1e-6 l=28.6e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 1950 0 1 {name=l191 sig_type=std_logic lab=vw}
C {lab_pin.sym} 840 2010 0 1 {name=l192 sig_type=std_logic lab=vssa}
T {Vgs/R4 share of the drop} 800 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1980 0 0 {name=M23 l=0.5u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1950 0 1 {name=l193 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1080 1980 0 0 {name=l194 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1120 2010 0 1 {name=l195 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 1980 0 1 {name=l196 sig_type=std_logic lab=vssa}
T {constant-gm share of the drop} 1060 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1980 0 0 {name=M31 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1950 0 1 {name=l197 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 1980 0 0 {name=l198 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 1380 2010 0 1 {name=l199 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 1380 1980 0 1 {name=l200 sig_type=std_logic lab=vdda}
T {switch, drop under 5 mV} 1320 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1620 1980 0 0 {name=R2 w=1e-6 l=7.1e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1620 1950 0 1 {name=l201 sig_type=std_logic lab=cmt}
C {lab_pin.sym} 1620 2010 0 1 {name=l202 sig_type=std_logic lab=vbg}
T {upper tap, 0.1 V below vdda} 1580 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1880 1980 0 0 {name=R3 w=1e-6 l=10.6e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 1950 0 1 {name=l203 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 1880 2010 0 1 {name=l204 sig_type=std_logic lab=vcm}
T {rest of the 0.25 V drop} 1840 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1980 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 1950 0 1 {name=l205 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 1980 0 0 {name=l206 sig_type=std_logic lab=bias_off}
C {lab_pin.sym} 2160 2010 0 1 {name=l207 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 2160 1980 0 1 {name=l208 sig_type=std_logic lab=vssa}
T {vcm to vssa when off} 2100 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1980 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 1950 0 1 {name=l209 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2400 2010 0 1 {name=l210 sig_type=std_logic lab=vssa}
T {wire load} 2360 2030 0 0 0.15 0.15 {}
T {---- input common-mode tap ----} -400 2120 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -200 2230 0 0 {name=R6 w=0.5e-6 l=8.02e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 2200 0 1 {name=l211 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -200 2260 0 1 {name=l212 sig_type=std_logic lab=vcm_in}
T {as the gate returns, keeps their charge off vcm} -240 2280 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 60 2230 0 0 {name=C11 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 2200 0 1 {name=l213 sig_type=std_logic lab=vcm_in}
C {lab_pin.sym} 60 2260 0 1 {name=l214 sig_type=std_logic lab=vssa}
T {0.6 pF, filters input common mode} 20 2280 0 0 0.15 0.15 {}
