v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} 0 -560 0 0 0.3 0.3 {}
T {bpf_cap.sch : grounded trim capacitor unit, one side} 0 -530 0 0 0.3 0.3 {}
T {==============================================================================} 0 -500 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -440 0 0 {name=p0 lab=a}
C {devices/iopin.sym} 0 -410 0 0 {name=p1 lab=t0}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=t1}
C {devices/iopin.sym} 0 -350 0 0 {name=p3 lab=t2}
C {devices/iopin.sym} 0 -320 0 0 {name=p4 lab=t3}
C {devices/iopin.sym} 0 -290 0 0 {name=p5 lab=vssa}
C {devices/iopin.sym} 0 -260 0 0 {name=p6 lab=fixed}
C {devices/iopin.sym} 0 -230 0 0 {name=p7 lab=fbot}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=C0 model=cap_cmim w=6.71e-6 l=6.71e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l0 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l1 sig_type=std_logic lab=fbot}
T {fixed part, 68.6 fF, used when fixed is tied to a, bottom on fbot} 140 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -130 0 0 {name=C1 model=cap_cmim w=1.525e-6 l=1.525e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l3 sig_type=std_logic lab=n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=M0 l=0.13u w=0.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l4 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l5 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l7 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 510 -60 0 0 {name=C5 model=cparasitic C=1.15f spiceprefix=X}
C {devices/lab_pin.sym} 510 -90 0 0 {name=l8 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 510 -30 0 0 {name=l9 sig_type=std_logic lab=vssa}
T {bit 0: 3.73 fF, 0.7 percent above the unit to offset its own switch residual, switch 2 fingers of 0.2 um} 360 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 -130 0 0 {name=C2 model=cap_cmim w=1.52e-6 l=1.52e-6 m=2 spiceprefix=X}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l10 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l11 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -40 0 0 {name=M1 l=0.13u w=0.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -70 0 0 {name=l12 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 640 -40 0 0 {name=l13 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 680 -10 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l15 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 770 -60 0 0 {name=C6 model=cparasitic C=2.01f spiceprefix=X}
C {devices/lab_pin.sym} 770 -90 0 0 {name=l16 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l17 sig_type=std_logic lab=vssa}
T {bit 1: 2 x 3.71 fF, switch 4 fingers of 0.2 um, Q of the MIM alone above 50 at ss_cold} 620 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 -130 0 0 {name=C3 model=cap_cmim w=1.52e-6 l=1.52e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l18 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l19 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -40 0 0 {name=M2 l=0.13u w=1.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -70 0 0 {name=l20 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l21 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 940 -10 0 0 {name=l22 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 940 -40 0 0 {name=l23 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1030 -60 0 0 {name=C7 model=cparasitic C=5.38f spiceprefix=X}
C {devices/lab_pin.sym} 1030 -90 0 0 {name=l24 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1030 -30 0 0 {name=l25 sig_type=std_logic lab=vssa}
T {bit 2: 4 x 3.71 fF, switch 8 fingers of 0.2 um, Q of the MIM alone above 50 at ss_cold} 880 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -130 0 0 {name=C4 model=cap_cmim w=1.52e-6 l=1.52e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=l26 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l27 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -40 0 0 {name=M3 l=0.13u w=3.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l28 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1160 -40 0 0 {name=l29 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1200 -10 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1290 -60 0 0 {name=C8 model=cparasitic C=7.38f spiceprefix=X}
C {devices/lab_pin.sym} 1290 -90 0 0 {name=l32 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1290 -30 0 0 {name=l33 sig_type=std_logic lab=vssa}
T {bit 3: 8 x 3.71 fF, switch 16 fingers of 0.2 um, Q of the MIM alone above 50 at ss_cold} 1140 20 0 0 0.2 0.2 {}
T {bottom plate wiring to quiet nets, drawn} 1240 -10 0 0 0.2 0.2 {}
T {Wire loads of the drawn unit, Magic's extraction of the unit alone (make pex, build/extracted/bpf_cap.spice)} 0 80 0 0 0.25 0.25 {}
T {With this wiring the lowest bit Q at ss_cold is 39.5 (bench trim, drawn unit, doc/bpf_cap.md section 3)} 0 140 0 0 0.2 0.2 {}
T {trim lines and fbot lumped onto vssa, couplings under 0.05 fF left out} 0 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 60 220 0 0 {name=C9 model=cparasitic C=9.02f spiceprefix=X}
C {devices/lab_pin.sym} 60 190 0 0 {name=l34 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 60 250 0 0 {name=l35 sig_type=std_logic lab=vssa}
T {top plate to ground, fbot and trim lines} 20 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 230 220 0 0 {name=C10 model=cparasitic C=1.56f spiceprefix=X}
C {devices/lab_pin.sym} 230 190 0 0 {name=l36 sig_type=std_logic lab=fixed}
C {devices/lab_pin.sym} 230 250 0 0 {name=l37 sig_type=std_logic lab=vssa}
T {fixed plate pin to ground and fbot} 190 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 220 0 0 {name=C11 model=cparasitic C=0.36f spiceprefix=X}
C {devices/lab_pin.sym} 400 190 0 0 {name=l38 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 400 250 0 0 {name=l39 sig_type=std_logic lab=fixed}
T {top plate to fixed plate pin} 360 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 570 220 0 0 {name=C12 model=cparasitic C=1.36f spiceprefix=X}
C {devices/lab_pin.sym} 570 190 0 0 {name=l40 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 570 250 0 0 {name=l41 sig_type=std_logic lab=n0}
T {top plate onto bit 0 plate} 530 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 740 220 0 0 {name=C13 model=cparasitic C=2.47f spiceprefix=X}
C {devices/lab_pin.sym} 740 190 0 0 {name=l42 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 740 250 0 0 {name=l43 sig_type=std_logic lab=n1}
T {top plate onto bit 1 plates} 700 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 910 220 0 0 {name=C14 model=cparasitic C=5.44f spiceprefix=X}
C {devices/lab_pin.sym} 910 190 0 0 {name=l44 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 910 250 0 0 {name=l45 sig_type=std_logic lab=n2}
T {top plate onto bit 2 plates} 870 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1080 220 0 0 {name=C15 model=cparasitic C=10.61f spiceprefix=X}
C {devices/lab_pin.sym} 1080 190 0 0 {name=l46 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l47 sig_type=std_logic lab=n3}
T {top plate onto bit 3 plates} 1040 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1250 220 0 0 {name=C16 model=cparasitic C=0.24f spiceprefix=X}
C {devices/lab_pin.sym} 1250 190 0 0 {name=l48 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1250 250 0 0 {name=l49 sig_type=std_logic lab=n1}
T {bit 0 to bit 1 plates} 1210 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1420 220 0 0 {name=C17 model=cparasitic C=0.23f spiceprefix=X}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l50 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 1420 250 0 0 {name=l51 sig_type=std_logic lab=n3}
T {bit 0 to bit 3 plates} 1380 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1590 220 0 0 {name=C18 model=cparasitic C=0.10f spiceprefix=X}
C {devices/lab_pin.sym} 1590 190 0 0 {name=l52 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1590 250 0 0 {name=l53 sig_type=std_logic lab=n2}
T {bit 1 to bit 2 plates} 1550 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1760 220 0 0 {name=C19 model=cparasitic C=0.33f spiceprefix=X}
C {devices/lab_pin.sym} 1760 190 0 0 {name=l54 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1760 250 0 0 {name=l55 sig_type=std_logic lab=n3}
T {bit 1 to bit 3 plates} 1720 270 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1930 220 0 0 {name=C20 model=cparasitic C=0.94f spiceprefix=X}
C {devices/lab_pin.sym} 1930 190 0 0 {name=l56 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1930 250 0 0 {name=l57 sig_type=std_logic lab=n3}
T {bit 2 to bit 3 plates} 1890 270 0 0 0.15 0.15 {}
