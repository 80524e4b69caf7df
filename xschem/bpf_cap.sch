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
C {sg13g2_pr/cap_cpara.sym} 510 -60 0 0 {name=C5 model=cparasitic C=0.1f spiceprefix=X}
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
C {sg13g2_pr/cap_cpara.sym} 770 -60 0 0 {name=C6 model=cparasitic C=0.2f spiceprefix=X}
C {devices/lab_pin.sym} 770 -90 0 0 {name=l16 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l17 sig_type=std_logic lab=vssa}
T {bit 1: 2 x 3.71 fF, switch 4 fingers of 0.2 um, Q above 50 at ss_cold} 620 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 -130 0 0 {name=C3 model=cap_cmim w=1.52e-6 l=1.52e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l18 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l19 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -40 0 0 {name=M2 l=0.13u w=1.6u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -70 0 0 {name=l20 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 900 -40 0 0 {name=l21 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 940 -10 0 0 {name=l22 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 940 -40 0 0 {name=l23 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1030 -60 0 0 {name=C7 model=cparasitic C=0.4f spiceprefix=X}
C {devices/lab_pin.sym} 1030 -90 0 0 {name=l24 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1030 -30 0 0 {name=l25 sig_type=std_logic lab=vssa}
T {bit 2: 4 x 3.71 fF, switch 8 fingers of 0.2 um, Q above 50 at ss_cold} 880 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -130 0 0 {name=C4 model=cap_cmim w=1.52e-6 l=1.52e-6 m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -160 0 0 {name=l26 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l27 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -40 0 0 {name=M3 l=0.13u w=3.2u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -70 0 0 {name=l28 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1160 -40 0 0 {name=l29 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1200 -10 0 0 {name=l30 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l31 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1290 -60 0 0 {name=C8 model=cparasitic C=0.8f spiceprefix=X}
C {devices/lab_pin.sym} 1290 -90 0 0 {name=l32 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1290 -30 0 0 {name=l33 sig_type=std_logic lab=vssa}
T {bit 3: 8 x 3.71 fF, switch 16 fingers of 0.2 um, Q above 50 at ss_cold} 1140 20 0 0 0.2 0.2 {}
T {bottom plate and strap load, estimate} 1240 -10 0 0 0.2 0.2 {}
