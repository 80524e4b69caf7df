v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -600 -760 0 0 0.3 0.3 {}
T {bpf_cmfb.sch : common-mode loop of one filter node} -600 -730 0 0 0.3 0.3 {}
T {==============================================================================} -600 -700 0 0 0.3 0.3 {}
T {Every device scales with units, the count of unit transconductors whose outputs sit on the node, by fingers of the unit width, so that narrow-width effects stay those of one unit.} -600 -660 0 0 0.22 0.22 {}
T {The negative conductance is an NMOS pair with its own tail. A PMOS pair on the outputs would run at Vsg = vdda - vcm, where its current spreads 500 times over the corners.} -600 -610 0 0 0.22 0.22 {}
C {iopin.sym} -600 -560 0 0 {name=p1 lab=outp}
C {iopin.sym} -600 -540 0 0 {name=p2 lab=outn}
C {opin.sym} -600 -520 0 0 {name=p3 lab=cmg}
C {ipin.sym} -600 -500 0 0 {name=p4 lab=nb}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=vcm}
C {iopin.sym} -600 -460 0 0 {name=p6 lab=vdda}
C {iopin.sym} -600 -440 0 0 {name=p7 lab=vssa}

T {Negative conductance} 150 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M14 l=1u w="'units*0.3u'" ng="'ceil(units)'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 180 -400 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 220 -370 0 0 {name=l31 lab=xt}
C {lab_pin.sym} 220 -400 0 0 {name=l32 lab=vssa}
T {gm near 9 uS a unit, about two thirds of the load and cascode conductance} 150 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M15 l=1u w="'units*0.3u'" ng="'ceil(units)'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 380 -400 0 0 {name=l34 lab=outp}
C {lab_pin.sym} 420 -370 0 0 {name=l35 lab=xt}
C {lab_pin.sym} 420 -400 0 0 {name=l36 lab=vssa}
T {matches M14} 360 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=M16 l=0.5u w="'units*0.5u'" ng="'ceil(units)'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 0 {name=l37 lab=xt}
C {lab_pin.sym} 280 -250 0 0 {name=l38 lab=nb}
C {lab_pin.sym} 320 -220 0 0 {name=l39 lab=vssa}
C {lab_pin.sym} 320 -250 0 0 {name=l40 lab=vssa}
T {quarter of the reference a unit, bounds the latch current} 200 -200 0 0 0.2 0.2 {}

T {Common-mode sensing} 150 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -400 0 0 {name=M7 l=0.75u w="'units*5.3u'" ng="'ceil(units)'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 680 -400 0 0 {name=l42 lab=cmg}
C {lab_pin.sym} 720 -370 0 0 {name=l43 lab=cmg}
C {lab_pin.sym} 720 -400 0 0 {name=l44 lab=vdda}
T {one unit load / 6.8 a unit, carries the 5 uA a unit that balances the loads at vcm} 600 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M8 l=1u w="'units*1u'" ng="'ceil(units)'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 180 0 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 220 30 0 0 {name=l47 lab=sa}
C {lab_pin.sym} 220 0 0 0 {name=l48 lab=vssa}
T {long, for linear range over the node swing} 150 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M9 l=1u w="'units*1u'" ng="'ceil(units)'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l49 lab=cmg}
C {lab_pin.sym} 380 0 0 0 {name=l50 lab=vcm}
C {lab_pin.sym} 420 30 0 0 {name=l51 lab=sa}
C {lab_pin.sym} 420 0 0 0 {name=l52 lab=vssa}
T {matches M8} 360 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M10 l=0.5u w="'units*2u'" ng="'ceil(units)'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l53 lab=sa}
C {lab_pin.sym} 280 200 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 320 230 0 0 {name=l55 lab=vssa}
C {lab_pin.sym} 320 200 0 0 {name=l56 lab=vssa}
T {1 x the reference a unit, 5 uA} 250 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M11 l=1u w="'units*1u'" ng="'ceil(units)'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 580 0 0 0 {name=l58 lab=outn}
C {lab_pin.sym} 620 30 0 0 {name=l59 lab=sb}
C {lab_pin.sym} 620 0 0 0 {name=l60 lab=vssa}
T {matches M8} 560 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M12 l=1u w="'units*1u'" ng="'ceil(units)'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l61 lab=cmg}
C {lab_pin.sym} 780 0 0 0 {name=l62 lab=vcm}
C {lab_pin.sym} 820 30 0 0 {name=l63 lab=sb}
C {lab_pin.sym} 820 0 0 0 {name=l64 lab=vssa}
T {matches M8} 760 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M13 l=0.5u w="'units*2u'" ng="'ceil(units)'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l65 lab=sb}
C {lab_pin.sym} 680 200 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 720 230 0 0 {name=l67 lab=vssa}
C {lab_pin.sym} 720 200 0 0 {name=l68 lab=vssa}
T {matches M10} 650 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 950 -400 0 0 {name=C1 model=cap_cmim w="'sqrt(units)*1.6e-6'" l="'sqrt(units)*1.6e-6'" m=1 spiceprefix=X}
C {lab_pin.sym} 950 -430 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 950 -370 0 0 {name=l70 lab=cmg}
T {feedforward past the sensing pairs, sets the loop phase} 880 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -400 0 0 {name=C2 model=cap_cmim w="'sqrt(units)*1.6e-6'" l="'sqrt(units)*1.6e-6'" m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -430 0 0 {name=l71 lab=outn}
C {lab_pin.sym} 1100 -370 0 0 {name=l72 lab=cmg}
T {matches C1} 1060 -340 0 0 0.2 0.2 {}

T {Estimated wire loads} 900 -100 0 0 0.3 0.3 {}

T {Wire loads of the drawn leaf, Magic's extraction of the leaf alone (synth/pair_loads.toml)} -600 450 0 0 0.3 0.3 {}
T {lines to supplies, inner nets, vcm lumped, couplings under 0.1 fF left out} -600 490 0 0 0.2 0.2 {}
T {straight-line fit over the drawn counts, within 8% at each} -600 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -540 630 0 0 {name=C6 model=cparasitic C="'3.82f + units*0.970f'" spiceprefix=X}
C {lab_pin.sym} -540 600 0 0 {name=l81 lab=outp}
C {lab_pin.sym} -540 660 0 0 {name=l82 lab=vssa}
T {outp to supplies and inner nets} -580 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -340 630 0 0 {name=C7 model=cparasitic C="'5.88f + units*1.079f'" spiceprefix=X}
C {lab_pin.sym} -340 600 0 0 {name=l83 lab=outn}
C {lab_pin.sym} -340 660 0 0 {name=l84 lab=vssa}
T {outn to supplies and inner nets} -380 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -140 630 0 0 {name=C8 model=cparasitic C="'5.25f + units*1.483f'" spiceprefix=X}
C {lab_pin.sym} -140 600 0 0 {name=l85 lab=cmg}
C {lab_pin.sym} -140 660 0 0 {name=l86 lab=vdda}
T {cmg to supplies and inner nets} -180 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 60 630 0 0 {name=C9 model=cparasitic C="'5.04f + units*1.066f'" spiceprefix=X}
C {lab_pin.sym} 60 600 0 0 {name=l87 lab=nb}
C {lab_pin.sym} 60 660 0 0 {name=l88 lab=vssa}
T {nb to supplies and inner nets} 20 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 260 630 0 0 {name=C10 model=cparasitic C="'1.01f + units*0.168f'" spiceprefix=X}
C {lab_pin.sym} 260 600 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 260 660 0 0 {name=l90 lab=outn}
T {outp to outn} 220 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 460 630 0 0 {name=C11 model=cparasitic C="'3.16f + units*0.173f'" spiceprefix=X}
C {lab_pin.sym} 460 600 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 460 660 0 0 {name=l92 lab=cmg}
T {outp to cmg} 420 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 660 630 0 0 {name=C12 model=cparasitic C="'3.45f + units*0.170f'" spiceprefix=X}
C {lab_pin.sym} 660 600 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 660 660 0 0 {name=l94 lab=cmg}
T {outn to cmg} 620 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 860 630 0 0 {name=C13 model=cparasitic C="'0.44f + units*0.055f'" spiceprefix=X}
C {lab_pin.sym} 860 600 0 0 {name=l95 lab=cmg}
C {lab_pin.sym} 860 660 0 0 {name=l96 lab=nb}
T {cmg to nb} 820 680 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -540 790 0 0 {name=C14 model=cparasitic C="'2.81f + units*0.111f'" spiceprefix=X}
C {lab_pin.sym} -540 760 0 0 {name=l97 lab=outp}
C {lab_pin.sym} -540 820 0 0 {name=l98 lab=nb}
T {outp to nb} -580 840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} -340 790 0 0 {name=C15 model=cparasitic C="'0.06f + units*0.003f'" spiceprefix=X}
C {lab_pin.sym} -340 760 0 0 {name=l99 lab=outn}
C {lab_pin.sym} -340 820 0 0 {name=l100 lab=nb}
T {outn to nb} -380 840 0 0 0.15 0.15 {}
