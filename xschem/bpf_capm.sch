v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} 0 -620 0 0 0.3 0.3 {}
T {bpf_capm.sch : grounded trim unit with MOS and MIM bits} 0 -590 0 0 0.3 0.3 {}
T {==============================================================================} 0 -560 0 0 0.3 0.3 {}
T {Each finger is a cap_cmim plate of side cside um beside an NMOS gate capacitor of width wcap um, both onto the finger's switch.} 0 -530 0 0 0.2 0.2 {}
T {The level above sets both per node, so that the bits carry MOS capacitance in the node's own share and the switched fraction holds over corners.} 0 -510 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -440 0 0 {name=p0 lab=a}
C {devices/iopin.sym} 0 -410 0 0 {name=p1 lab=t0}
C {devices/iopin.sym} 0 -380 0 0 {name=p2 lab=t1}
C {devices/iopin.sym} 0 -350 0 0 {name=p3 lab=t2}
C {devices/iopin.sym} 0 -320 0 0 {name=p4 lab=t3}
C {devices/iopin.sym} 0 -290 0 0 {name=p5 lab=vssa}
C {sg13g2_pr/cap_cmim.sym} 400 -330 0 0 {name=C0 model=cap_cmim w="'cside*1u'" l="'cside*1u'" m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -360 0 0 {name=l0 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 400 -300 0 0 {name=l1 sig_type=std_logic lab=n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -240 0 0 {name=M4 l=0.5u w="'1*wcap*1u'" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 540 -270 0 0 {name=l3 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 540 -210 0 0 {name=l4 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l5 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -40 0 0 {name=M0 l=0.13u w="'2*max(0.15, 0.06*(1.5*cside*cside + 6.5*wcap))*1u'" ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l6 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l7 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l8 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l9 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 510 -60 0 0 {name=C4 model=cparasitic C=0.1f spiceprefix=X}
C {devices/lab_pin.sym} 510 -90 0 0 {name=l10 sig_type=std_logic lab=n0}
C {devices/lab_pin.sym} 510 -30 0 0 {name=l11 sig_type=std_logic lab=vssa}
T {bit 0: one finger, plate, MOS capacitor and switch scaled together so every bit keeps the same residual share} 360 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 -330 0 0 {name=C1 model=cap_cmim w="'cside*1u'" l="'cside*1u'" m=2 spiceprefix=X}
C {devices/lab_pin.sym} 760 -360 0 0 {name=l12 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l13 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -240 0 0 {name=M5 l=0.5u w="'2*wcap*1u'" ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -240 0 0 {name=l14 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 900 -270 0 0 {name=l15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 900 -210 0 0 {name=l16 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 900 -240 0 0 {name=l17 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -40 0 0 {name=M1 l=0.13u w="'4*max(0.15, 0.06*(1.5*cside*cside + 6.5*wcap))*1u'" ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -70 0 0 {name=l18 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l19 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 780 -10 0 0 {name=l20 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 870 -60 0 0 {name=C5 model=cparasitic C=0.2f spiceprefix=X}
C {devices/lab_pin.sym} 870 -90 0 0 {name=l22 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 870 -30 0 0 {name=l23 sig_type=std_logic lab=vssa}
T {bit 1: two fingers, plate, MOS capacitor and switch scaled together so every bit keeps the same residual share} 720 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 -330 0 0 {name=C2 model=cap_cmim w="'cside*1u'" l="'cside*1u'" m=4 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l24 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l25 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -240 0 0 {name=M6 l=0.5u w="'4*wcap*1u'" ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -240 0 0 {name=l26 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1260 -270 0 0 {name=l27 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1260 -210 0 0 {name=l28 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1260 -240 0 0 {name=l29 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -40 0 0 {name=M2 l=0.13u w="'8*max(0.15, 0.06*(1.5*cside*cside + 6.5*wcap))*1u'" ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1140 -70 0 0 {name=l30 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1100 -40 0 0 {name=l31 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1140 -10 0 0 {name=l32 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l33 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1230 -60 0 0 {name=C6 model=cparasitic C=0.4f spiceprefix=X}
C {devices/lab_pin.sym} 1230 -90 0 0 {name=l34 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1230 -30 0 0 {name=l35 sig_type=std_logic lab=vssa}
T {bit 2: four fingers, plate, MOS capacitor and switch scaled together so every bit keeps the same residual share} 1080 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 -330 0 0 {name=C3 model=cap_cmim w="'cside*1u'" l="'cside*1u'" m=8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 -360 0 0 {name=l36 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l37 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -240 0 0 {name=M7 l=0.5u w="'8*wcap*1u'" ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -240 0 0 {name=l38 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 1620 -270 0 0 {name=l39 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1620 -210 0 0 {name=l40 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1620 -240 0 0 {name=l41 sig_type=std_logic lab=vssa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -40 0 0 {name=M3 l=0.13u w="'16*max(0.15, 0.06*(1.5*cside*cside + 6.5*wcap))*1u'" ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1500 -70 0 0 {name=l42 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1460 -40 0 0 {name=l43 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1500 -10 0 0 {name=l44 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1500 -40 0 0 {name=l45 sig_type=std_logic lab=vssa}
C {sg13g2_pr/cap_cpara.sym} 1590 -60 0 0 {name=C7 model=cparasitic C=0.8f spiceprefix=X}
C {devices/lab_pin.sym} 1590 -90 0 0 {name=l46 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1590 -30 0 0 {name=l47 sig_type=std_logic lab=vssa}
T {bit 3: eight fingers, plate, MOS capacitor and switch scaled together so every bit keeps the same residual share} 1440 20 0 0 0.2 0.2 {}
T {MOS capacitor L = 0.5 um: inverted at Vgs = vcm, channel resistance a quarter of L = 1 um for the bit Q} 460 -180 0 0 0.2 0.2 {}
T {switch: two fingers of 0.06 um per fF of finger capacitance, Q above 50 at ss_cold as in bpf_cap} 400 60 0 0 0.2 0.2 {}
T {bottom plate and strap load, estimate} 1580 -10 0 0 0.2 0.2 {}
