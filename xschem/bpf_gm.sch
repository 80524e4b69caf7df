v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -600 -760 0 0 0.3 0.3 {}
T {bpf_gm.sch : unit transconductor with common-mode feedback} -600 -730 0 0 0.3 0.3 {}
T {==============================================================================} -600 -700 0 0 0.3 0.3 {}
T {The cascode gates sit on vdda, so the pair drain is vdda less one cascode Vgs and the pair keeps its Vds at every corner.} -600 -660 0 0 0.22 0.22 {}
T {The negative conductance is an NMOS pair with its own tail. A PMOS pair on the outputs would run at Vsg = vdda - vcm, where its current spreads 500 times over the corners.} -600 -610 0 0 0.22 0.22 {}
C {ipin.sym} -600 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -540 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -520 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -500 0 0 {name=p4 lab=outn}
C {opin.sym} -600 -480 0 0 {name=p5 lab=cmo}
C {ipin.sym} -600 -460 0 0 {name=p6 lab=cmg}
C {ipin.sym} -600 -440 0 0 {name=p7 lab=nb}
C {ipin.sym} -600 -420 0 0 {name=p8 lab=vcm}
C {iopin.sym} -600 -400 0 0 {name=p9 lab=vdda}
C {iopin.sym} -600 -380 0 0 {name=p10 lab=vssa}

T {Input pair} -400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M1 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l1 lab=d1}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -280 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=vssa}
T {narrow for low Cin and drain overlap, 34 uA each} -400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M2 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l5 lab=d2}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} -80 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -80 0 0 0 {name=l8 lab=vssa}
T {matches M1} -140 50 0 0 0.2 0.2 {}

T {Tail} -400 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M0 l=0.5u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -220 200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} -180 230 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} -180 200 0 0 {name=l12 lab=vssa}
T {13 x the nb reference device, 68 uA at tt} -300 250 0 0 0.2 0.2 {}

T {Cascodes} -400 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=M3 l=0.15u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -320 -200 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} -280 -170 0 0 {name=l15 lab=d1}
C {lab_pin.sym} -280 -200 0 0 {name=l16 lab=vssa}
T {short L puts the cascode node pole near 6 GHz} -400 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=M4 l=0.15u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l17 lab=outp}
C {lab_pin.sym} -120 -200 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} -80 -170 0 0 {name=l19 lab=d2}
C {lab_pin.sym} -80 -200 0 0 {name=l20 lab=vssa}
T {matches M3} -140 -150 0 0 0.2 0.2 {}

T {Loads} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M5 l=0.75u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} -320 -400 0 0 {name=l22 lab=cmg}
C {lab_pin.sym} -280 -370 0 0 {name=l23 lab=outp}
C {lab_pin.sym} -280 -400 0 0 {name=l24 lab=vdda}
T {wide for Vdsat at Vsd 0.25 V, L 0.75u for gain at ff_hot} -400 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=M6 l=0.75u w=36u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -430 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} -120 -400 0 0 {name=l26 lab=cmg}
C {lab_pin.sym} -80 -370 0 0 {name=l27 lab=outn}
C {lab_pin.sym} -80 -400 0 0 {name=l28 lab=vdda}
T {matches M5} -140 -350 0 0 0.2 0.2 {}

T {Negative conductance} 150 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M14 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 180 -400 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 220 -370 0 0 {name=l31 lab=xt}
C {lab_pin.sym} 220 -400 0 0 {name=l32 lab=vssa}
T {gm near 9 uS, about half the load and cascode conductance} 150 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M15 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 380 -400 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 420 -370 0 0 {name=l35 lab=xt}
C {lab_pin.sym} 420 -400 0 0 {name=l36 lab=vssa}
T {matches M14} 360 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=M16 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l37 lab=xt}
C {lab_pin.sym} 280 -250 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 320 -220 0 0 {name=l39 lab=vssa}
C {lab_pin.sym} 320 -250 0 0 {name=l40 lab=vssa}
T {quarter of the reference, bounds the latch current} 200 -200 0 0 0.2 0.2 {}

T {Common-mode feedback} 150 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M7 l=0.75u w=5.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 680 -400 0 0 {name=l42 lab=cmo}
C {lab_pin.sym} 720 -370 0 0 {name=l43 lab=cmo}
C {lab_pin.sym} 720 -400 0 0 {name=l44 lab=vdda}
T {M5 / 6.8, carries the 5 uA that balances the loads at vcm} 600 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 180 0 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 220 30 0 0 {name=l47 lab=sa}
C {lab_pin.sym} 220 0 0 0 {name=l48 lab=vssa}
T {long, for linear range over the node swing} 150 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M9 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l49 lab=cmo}
C {lab_pin.sym} 380 0 0 0 {name=l50 lab=vcm}
C {lab_pin.sym} 420 30 0 0 {name=l51 lab=sa}
C {lab_pin.sym} 420 0 0 0 {name=l52 lab=vssa}
T {matches M8} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l53 lab=sa}
C {lab_pin.sym} 280 200 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 320 230 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 320 200 0 0 {name=l56 lab=vssa}
T {1 x the reference, 5 uA} 250 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M11 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 620 30 0 0 {name=l59 lab=sb}
C {lab_pin.sym} 620 0 0 0 {name=l60 lab=vssa}
T {matches M8} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M12 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l61 lab=cmo}
C {lab_pin.sym} 780 0 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 820 30 0 0 {name=l63 lab=sb}
C {lab_pin.sym} 820 0 0 0 {name=l64 lab=vssa}
T {matches M8} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l65 lab=sb}
C {lab_pin.sym} 680 200 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 720 230 0 0 {name=l67 lab=vssa}
C {lab_pin.sym} 720 200 0 0 {name=l68 lab=vssa}
T {matches M10} 650 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 -400 0 0 {name=C1 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 950 -430 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 950 -370 0 0 {name=l70 lab=cmo}
T {feedforward past the sensing pairs, sets the loop phase} 880 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -400 0 0 {name=C2 model=cap_cmim w=1.6e-6 l=1.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 1100 -370 0 0 {name=l72 lab=cmo}
T {matches C1} 1060 -340 0 0 0.2 0.2 {}

T {Estimated wire loads} 900 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 950 0 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 950 -30 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 950 30 0 0 {name=l74 lab=vssa}
T {tail strap} 910 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 0 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1050 -30 0 0 {name=l75 lab=d1}
C {lab_pin.sym} 1050 30 0 0 {name=l76 lab=vssa}
T {pair to cascode} 1010 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 0 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1150 -30 0 0 {name=l77 lab=d2}
C {lab_pin.sym} 1150 30 0 0 {name=l78 lab=vssa}
T {pair to cascode} 1110 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1250 0 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1250 -30 0 0 {name=l79 lab=cmo}
C {lab_pin.sym} 1250 30 0 0 {name=l80 lab=vssa}
T {sense drains to diode} 1210 50 0 0 0.2 0.2 {}

