v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bpf_buf.sch : AC-coupled source-follower output buffer
============================================================} -400 -500 0 0 0.4 0.4 {}
C {ipin.sym} -400 -380 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -290 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -260 0 0 {name=p5 lab=vbg}
C {ipin.sym} -400 -230 0 0 {name=p6 lab=nb}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=en}
C {iopin.sym} -400 -170 0 0 {name=p8 lab=vdda}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=vssa}
T {---- enable restore ----} -400 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -220 0 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} -180 30 0 1 {name=l3 sig_type=std_logic lab=en_off}
C {lab_pin.sym} -180 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {restores en to vdda levels} -240 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -30 0 1 {name=l5 sig_type=std_logic lab=en_off}
C {lab_pin.sym} 40 0 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 80 30 0 1 {name=l7 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
T {minimum inverter} 20 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 300 0 0 0 {name=l10 sig_type=std_logic lab=en_off}
C {lab_pin.sym} 340 30 0 1 {name=l11 sig_type=std_logic lab=en_on}
C {lab_pin.sym} 340 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {second stage, true polarity} 280 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l13 sig_type=std_logic lab=en_on}
C {lab_pin.sym} 560 0 0 0 {name=l14 sig_type=std_logic lab=en_off}
C {lab_pin.sym} 600 30 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 600 0 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {minimum inverter} 540 50 0 0 0.15 0.15 {}
T {---- sink gate ----} -400 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 260 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 230 0 1 {name=l17 sig_type=std_logic lab=nb}
C {lab_pin.sym} -220 260 0 0 {name=l18 sig_type=std_logic lab=en_on}
C {lab_pin.sym} -180 290 0 1 {name=l19 sig_type=std_logic lab=nbs}
C {lab_pin.sym} -180 260 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {passes nb, which is under 0.45 V} -240 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 260 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 230 0 1 {name=l21 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 40 260 0 0 {name=l22 sig_type=std_logic lab=en_off}
C {lab_pin.sym} 80 290 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 260 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {sinks off when disabled} 20 310 0 0 0.15 0.15 {}
T {---- positive side ----} -400 410 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 520 0 0 {name=C10 model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 490 0 1 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 550 0 1 {name=l26 sig_type=std_logic lab=gp}
T {coupling, RC corner above 16 MHz} -240 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 520 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 490 0 1 {name=l27 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 40 520 0 0 {name=l28 sig_type=std_logic lab=en_off}
C {lab_pin.sym} 80 550 0 1 {name=l29 sig_type=std_logic lab=bp}
C {lab_pin.sym} 80 520 0 1 {name=l30 sig_type=std_logic lab=vdda}
T {opens the bias path when off} 20 570 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 520 0 0 {name=R10 w=1e-6 l=34.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 490 0 1 {name=l31 sig_type=std_logic lab=bp}
C {lab_pin.sym} 320 550 0 1 {name=l32 sig_type=std_logic lab=gp}
T {gate bias, tau under 10 ns at wcs} 280 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 520 0 0 {name=M10 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 490 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 520 0 0 {name=l34 sig_type=std_logic lab=gp}
C {lab_pin.sym} 600 550 0 1 {name=l35 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 520 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {follower, gm well above wC of the load} 540 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=M11 l=0.5u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 520 0 0 {name=l38 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 860 550 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 520 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {sink, about 0.6 mA at tt} 800 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 520 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 490 0 1 {name=l41 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1080 520 0 0 {name=l42 sig_type=std_logic lab=en_off}
C {lab_pin.sym} 1120 550 0 1 {name=l43 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 520 0 1 {name=l44 sig_type=std_logic lab=vssa}
T {grounds the gate when off} 1060 570 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 520 0 0 {name=C11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1360 490 0 1 {name=l45 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1360 550 0 1 {name=l46 sig_type=std_logic lab=vssa}
T {wire load of the gate} 1320 570 0 0 0.15 0.15 {}
T {---- negative side ----} -400 670 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -200 780 0 0 {name=C20 model=cap_cmim w=23.1e-6 l=23.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 750 0 1 {name=l47 sig_type=std_logic lab=inn}
C {lab_pin.sym} -200 810 0 1 {name=l48 sig_type=std_logic lab=gn}
T {coupling, RC corner above 16 MHz} -240 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 780 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 750 0 1 {name=l49 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 40 780 0 0 {name=l50 sig_type=std_logic lab=en_off}
C {lab_pin.sym} 80 810 0 1 {name=l51 sig_type=std_logic lab=bn}
C {lab_pin.sym} 80 780 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {opens the bias path when off} 20 830 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 320 780 0 0 {name=R20 w=1e-6 l=34.3e-6 model=rppd body=vssa spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 750 0 1 {name=l53 sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 810 0 1 {name=l54 sig_type=std_logic lab=gn}
T {gate bias, tau under 10 ns at wcs} 280 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 780 0 0 {name=M20 l=0.13u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 750 0 1 {name=l55 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 560 780 0 0 {name=l56 sig_type=std_logic lab=gn}
C {lab_pin.sym} 600 810 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 780 0 1 {name=l58 sig_type=std_logic lab=vssa}
T {follower, gm well above wC of the load} 540 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=M21 l=0.5u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 780 0 0 {name=l60 sig_type=std_logic lab=nbs}
C {lab_pin.sym} 860 810 0 1 {name=l61 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 860 780 0 1 {name=l62 sig_type=std_logic lab=vssa}
T {sink, about 0.6 mA at tt} 800 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 780 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l63 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1080 780 0 0 {name=l64 sig_type=std_logic lab=en_off}
C {lab_pin.sym} 1120 810 0 1 {name=l65 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 780 0 1 {name=l66 sig_type=std_logic lab=vssa}
T {grounds the gate when off} 1060 830 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1360 780 0 0 {name=C21 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1360 750 0 1 {name=l67 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1360 810 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {wire load of the gate} 1320 830 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 520 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 490 0 1 {name=l201 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 520 0 0 {name=l202 sig_type=std_logic lab=en_off}
C {lab_pin.sym} 1640 550 0 1 {name=l203 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1640 520 0 1 {name=l204 sig_type=std_logic lab=vssa}
T {holds the output at vssa when off} 1580 570 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 780 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 750 0 1 {name=l205 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 780 0 0 {name=l206 sig_type=std_logic lab=en_off}
C {lab_pin.sym} 1640 810 0 1 {name=l207 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1640 780 0 1 {name=l208 sig_type=std_logic lab=vssa}
T {holds the output at vssa when off} 1580 830 0 0 0.15 0.15 {}
