v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -600 -760 0 0 0.3 0.3 {}
T {bpf_gm.sch : unit transconductor, pair, cascodes and loads} -600 -730 0 0 0.3 0.3 {}
T {==============================================================================} -600 -700 0 0 0.3 0.3 {}
T {The cascode gates sit on vdda, so the pair drain is vdda less one cascode Vgs and the pair keeps its Vds at every corner.} -600 -660 0 0 0.22 0.22 {}
T {The load gate line cmg is driven by the bpf_cmfb of the node, shared by every unit on it.} -600 -610 0 0 0.22 0.22 {}
C {ipin.sym} -600 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -540 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -520 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -500 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -480 0 0 {name=p6 lab=cmg}
C {ipin.sym} -600 -460 0 0 {name=p7 lab=nb}
C {iopin.sym} -600 -440 0 0 {name=p9 lab=vdda}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=vssa}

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

