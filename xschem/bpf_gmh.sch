v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -600 -760 0 0 0.3 0.3 {}
T {bpf_gmh.sch : half unit transconductor at the unit current density} -600 -730 0 0 0.3 0.3 {}
T {==============================================================================} -600 -700 0 0 0.3 0.3 {}
T {Every device is half of its bpf_gm counterpart at the same length and current density, so G halves and the lag stays.} -600 -660 0 0 0.22 0.22 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M1 l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l1 lab=d1}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -280 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=vssa}
T {half of the unit pair, two fingers so the drain is shared as in the unit, 17 uA each} -400 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=M2 l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 0 {name=l5 lab=d2}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} -80 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} -80 0 0 0 {name=l8 lab=vssa}
T {matches M1} -140 50 0 0 0.2 0.2 {}

T {Tail} -400 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=M0 l=0.5u w=13u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -220 200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} -180 230 0 0 {name=l11 lab=vssa}
C {lab_pin.sym} -180 200 0 0 {name=l12 lab=vssa}
T {6.5 x the nb reference device, 34 uA at tt, fingers near the reference width} -300 250 0 0 0.2 0.2 {}

T {Cascodes} -400 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=M3 l=0.15u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -230 0 0 {name=l13 lab=outn}
C {lab_pin.sym} -320 -200 0 0 {name=l14 lab=vdda}
C {lab_pin.sym} -280 -170 0 0 {name=l15 lab=d1}
C {lab_pin.sym} -280 -200 0 0 {name=l16 lab=vssa}
T {half of the unit cascode, two fingers keep the cascode node junctions per width} -400 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -200 0 0 {name=M4 l=0.15u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -230 0 0 {name=l17 lab=outp}
C {lab_pin.sym} -120 -200 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} -80 -170 0 0 {name=l19 lab=d2}
C {lab_pin.sym} -80 -200 0 0 {name=l20 lab=vssa}
T {matches M3} -140 -150 0 0 0.2 0.2 {}

T {Loads} -400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M5 l=0.75u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} -320 -400 0 0 {name=l22 lab=cmg}
C {lab_pin.sym} -280 -370 0 0 {name=l23 lab=outp}
C {lab_pin.sym} -280 -400 0 0 {name=l24 lab=vdda}
T {half of the unit load, same Vdsat and L} -400 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=M6 l=0.75u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -430 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} -120 -400 0 0 {name=l26 lab=cmg}
C {lab_pin.sym} -80 -370 0 0 {name=l27 lab=outn}
C {lab_pin.sym} -80 -400 0 0 {name=l28 lab=vdda}
T {matches M5} -140 -350 0 0 0.2 0.2 {}

T {Estimated wire loads} 900 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 950 0 0 0 {name=C3 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 950 -30 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 950 30 0 0 {name=l74 lab=vssa}
T {tail strap} 910 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 0 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1050 -30 0 0 {name=l75 lab=d1}
C {lab_pin.sym} 1050 30 0 0 {name=l76 lab=vssa}
T {pair to cascode} 1010 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1150 0 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1150 -30 0 0 {name=l77 lab=d2}
C {lab_pin.sym} 1150 30 0 0 {name=l78 lab=vssa}
T {pair to cascode} 1110 50 0 0 0.2 0.2 {}

T {Wire loads of the drawn leaf, Magic's extraction of the leaf alone (synth/pair_loads.toml)} -600 450 0 0 0.3 0.3 {}
T {lines to supplies, inner nets lumped, couplings under 0.1 fF left out} -600 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -540 630 0 0 {name=C6 model=cparasitic C=2.62f spiceprefix=X}
C {lab_pin.sym} -540 600 0 0 {name=l79 lab=outp}
C {lab_pin.sym} -540 660 0 0 {name=l80 lab=vssa}
T {outp to supplies and inner nets} -580 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -340 630 0 0 {name=C7 model=cparasitic C=3.52f spiceprefix=X}
C {lab_pin.sym} -340 600 0 0 {name=l81 lab=outn}
C {lab_pin.sym} -340 660 0 0 {name=l82 lab=vssa}
T {outn to supplies and inner nets} -380 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -140 630 0 0 {name=C8 model=cparasitic C=1.84f spiceprefix=X}
C {lab_pin.sym} -140 600 0 0 {name=l83 lab=inp}
C {lab_pin.sym} -140 660 0 0 {name=l84 lab=vssa}
T {inp to supplies and inner nets} -180 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 60 630 0 0 {name=C9 model=cparasitic C=1.00f spiceprefix=X}
C {lab_pin.sym} 60 600 0 0 {name=l85 lab=inn}
C {lab_pin.sym} 60 660 0 0 {name=l86 lab=vssa}
T {inn to supplies and inner nets} 20 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 630 0 0 {name=C10 model=cparasitic C=6.45f spiceprefix=X}
C {lab_pin.sym} 260 600 0 0 {name=l87 lab=cmg}
C {lab_pin.sym} 260 660 0 0 {name=l88 lab=vdda}
T {cmg to supplies and inner nets} 220 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 460 630 0 0 {name=C11 model=cparasitic C=3.96f spiceprefix=X}
C {lab_pin.sym} 460 600 0 0 {name=l89 lab=nb}
C {lab_pin.sym} 460 660 0 0 {name=l90 lab=vssa}
T {nb to supplies and inner nets} 420 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 660 630 0 0 {name=C12 model=cparasitic C=0.14f spiceprefix=X}
C {lab_pin.sym} 660 600 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 660 660 0 0 {name=l92 lab=inp}
T {outn to inp} 620 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 860 630 0 0 {name=C13 model=cparasitic C=1.25f spiceprefix=X}
C {lab_pin.sym} 860 600 0 0 {name=l93 lab=inp}
C {lab_pin.sym} 860 660 0 0 {name=l94 lab=nb}
T {inp to nb} 820 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -540 790 0 0 {name=C14 model=cparasitic C=0.56f spiceprefix=X}
C {lab_pin.sym} -540 760 0 0 {name=l95 lab=outp}
C {lab_pin.sym} -540 820 0 0 {name=l96 lab=inn}
T {outp to inn} -580 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -340 790 0 0 {name=C15 model=cparasitic C=0.67f spiceprefix=X}
C {lab_pin.sym} -340 760 0 0 {name=l97 lab=inp}
C {lab_pin.sym} -340 820 0 0 {name=l98 lab=inn}
T {inp to inn} -380 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -140 790 0 0 {name=C16 model=cparasitic C=1.25f spiceprefix=X}
C {lab_pin.sym} -140 760 0 0 {name=l99 lab=inn}
C {lab_pin.sym} -140 820 0 0 {name=l100 lab=nb}
T {inn to nb} -180 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 60 790 0 0 {name=C17 model=cparasitic C=2.26f spiceprefix=X}
C {lab_pin.sym} 60 760 0 0 {name=l101 lab=outp}
C {lab_pin.sym} 60 820 0 0 {name=l102 lab=cmg}
T {outp to cmg} 20 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 790 0 0 {name=C18 model=cparasitic C=2.02f spiceprefix=X}
C {lab_pin.sym} 260 760 0 0 {name=l103 lab=outn}
C {lab_pin.sym} 260 820 0 0 {name=l104 lab=cmg}
T {outn to cmg} 220 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 460 790 0 0 {name=C19 model=cparasitic C=0.11f spiceprefix=X}
C {lab_pin.sym} 460 760 0 0 {name=l105 lab=inp}
C {lab_pin.sym} 460 820 0 0 {name=l106 lab=cmg}
T {inp to cmg} 420 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 660 790 0 0 {name=C20 model=cparasitic C=0.11f spiceprefix=X}
C {lab_pin.sym} 660 760 0 0 {name=l107 lab=inn}
C {lab_pin.sym} 660 820 0 0 {name=l108 lab=cmg}
T {inn to cmg} 620 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 860 790 0 0 {name=C21 model=cparasitic C=0.82f spiceprefix=X}
C {lab_pin.sym} 860 760 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 860 820 0 0 {name=l110 lab=nb}
T {outp to nb} 820 840 0 0 0.15 0.15 {}
