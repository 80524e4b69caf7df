v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bpf_clamp.sch : power-down and differential clamps of one node
============================================================} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=p}
C {iopin.sym} -400 -350 0 0 {name=p2 lab=n}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=cmg}
C {ipin.sym} -400 -290 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -260 0 0 {name=p5 lab=hold}
C {iopin.sym} -400 -230 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -200 0 0 {name=p7 lab=vssa}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 0 0 0 {name=l18 sig_type=std_logic lab=hold}
C {lab_pin.sym} 860 30 0 1 {name=l19 sig_type=std_logic lab=hold_off}
C {lab_pin.sym} 860 0 0 1 {name=l20 sig_type=std_logic lab=vdda}
T {restores hold to vdda levels} 800 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 sig_type=std_logic lab=hold_off}
C {lab_pin.sym} 1080 0 0 0 {name=l22 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1120 30 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 0 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {minimum inverter} 1060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1340 0 0 0 {name=l26 sig_type=std_logic lab=hold_off}
C {lab_pin.sym} 1380 30 0 1 {name=l27 sig_type=std_logic lab=hold_on}
C {lab_pin.sym} 1380 0 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {second stage, true polarity} 1320 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 0 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 1 {name=l29 sig_type=std_logic lab=hold_on}
C {lab_pin.sym} 1600 0 0 0 {name=l30 sig_type=std_logic lab=hold_off}
C {lab_pin.sym} 1640 30 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1640 0 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {minimum inverter} 1580 50 0 0 0.15 0.15 {}
T {---- clamps ----} -400 150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 260 0 0 {name=M9 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 230 0 1 {name=l33 sig_type=std_logic lab=p}
C {lab_pin.sym} -220 260 0 0 {name=l34 sig_type=std_logic lab=en_off}
C {lab_pin.sym} -180 290 0 1 {name=l35 sig_type=std_logic lab=vssa}
C {lab_pin.sym} -180 260 0 1 {name=l36 sig_type=std_logic lab=vssa}
T {2 pF below 50 mV in 20 ns} -240 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 260 0 0 {name=M10 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 230 0 1 {name=l37 sig_type=std_logic lab=n}
C {lab_pin.sym} 40 260 0 0 {name=l38 sig_type=std_logic lab=en_off}
C {lab_pin.sym} 80 290 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 80 260 0 1 {name=l40 sig_type=std_logic lab=vssa}
T {2 pF below 50 mV in 20 ns} 20 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 260 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 230 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 300 260 0 0 {name=l42 sig_type=std_logic lab=en_on}
C {lab_pin.sym} 340 290 0 1 {name=l43 sig_type=std_logic lab=cmg}
C {lab_pin.sym} 340 260 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {turns the PMOS loads off} 280 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 260 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 230 0 1 {name=l45 sig_type=std_logic lab=p}
C {lab_pin.sym} 560 260 0 0 {name=l46 sig_type=std_logic lab=hold_on}
C {lab_pin.sym} 600 290 0 1 {name=l47 sig_type=std_logic lab=n}
C {lab_pin.sym} 600 260 0 1 {name=l48 sig_type=std_logic lab=vssa}
T {gate NMOS, weak at 0.8 to 1.1 V} 540 310 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l49 sig_type=std_logic lab=n}
C {lab_pin.sym} 820 260 0 0 {name=l50 sig_type=std_logic lab=hold_off}
C {lab_pin.sym} 860 290 0 1 {name=l51 sig_type=std_logic lab=p}
C {lab_pin.sym} 860 260 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {gate PMOS, carries at the node CM} 800 310 0 0 0.15 0.15 {}

T {Wire loads of the drawn leaf, Magic's extraction of the leaf alone (synth/pair_loads.toml)} -400 500 0 0 0.3 0.3 {}
T {lines to supplies, inner nets, en and hold lumped, couplings under 0.1 fF left out} -400 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -340 680 0 0 {name=C1 model=cparasitic C=5.92f spiceprefix=X}
C {lab_pin.sym} -340 650 0 0 {name=l53 lab=p}
C {lab_pin.sym} -340 710 0 0 {name=l54 lab=vssa}
T {p to supplies and inner nets} -380 730 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -140 680 0 0 {name=C2 model=cparasitic C=5.94f spiceprefix=X}
C {lab_pin.sym} -140 650 0 0 {name=l55 lab=n}
C {lab_pin.sym} -140 710 0 0 {name=l56 lab=vssa}
T {n to supplies and inner nets} -180 730 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 60 680 0 0 {name=C3 model=cparasitic C=1.18f spiceprefix=X}
C {lab_pin.sym} 60 650 0 0 {name=l57 lab=cmg}
C {lab_pin.sym} 60 710 0 0 {name=l58 lab=vdda}
T {cmg to supplies and inner nets} 20 730 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 680 0 0 {name=C4 model=cparasitic C=1.27f spiceprefix=X}
C {lab_pin.sym} 260 650 0 0 {name=l59 lab=p}
C {lab_pin.sym} 260 710 0 0 {name=l60 lab=n}
T {p to n} 220 730 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 460 680 0 0 {name=C5 model=cparasitic C=1.58f spiceprefix=X}
C {lab_pin.sym} 460 650 0 0 {name=l61 lab=p}
C {lab_pin.sym} 460 710 0 0 {name=l62 lab=cmg}
T {p to cmg} 420 730 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 660 680 0 0 {name=C6 model=cparasitic C=1.56f spiceprefix=X}
C {lab_pin.sym} 660 650 0 0 {name=l63 lab=n}
C {lab_pin.sym} 660 710 0 0 {name=l64 lab=cmg}
T {n to cmg} 620 730 0 0 0.15 0.15 {}
