v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -400 -520 0 0 0.3 0.3 {}
T {bpf_trim.sch : trim pin buffers at vdda levels} -400 -490 0 0 0.3 0.3 {}
T {==============================================================================} -400 -460 0 0 0.3 0.3 {}
T {Two inverters a bit give both gate polarities of the banks (NMOS grounded form, PMOS floating form)} -400 -420 0 0 0.25 0.25 {}
T {and restore a pin driven from a lower supply. Minimum length, static lines.} -400 -395 0 0 0.25 0.25 {}
C {ipin.sym} -400 -340 0 0 {name=p1 lab=trim0}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=trim1}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=trim2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=trim3}
C {opin.sym} -400 -260 0 0 {name=p5 lab=t0}
C {opin.sym} -400 -240 0 0 {name=p6 lab=t1}
C {opin.sym} -400 -220 0 0 {name=p7 lab=t2}
C {opin.sym} -400 -200 0 0 {name=p8 lab=t3}
C {opin.sym} -400 -180 0 0 {name=p9 lab=t0b}
C {opin.sym} -400 -160 0 0 {name=p10 lab=t1b}
C {opin.sym} -400 -140 0 0 {name=p11 lab=t2b}
C {opin.sym} -400 -120 0 0 {name=p12 lab=t3b}
C {iopin.sym} -400 -100 0 0 {name=p13 lab=vdda}
C {iopin.sym} -400 -80 0 0 {name=p14 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP0A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=trim0}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=t0b}
C {lab_pin.sym} 20 -100 0 0 {name=l5 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 lab=t0b}
C {lab_pin.sym} -20 0 0 0 {name=l8 lab=trim0}
C {lab_pin.sym} 20 30 0 0 {name=l9 lab=vssa}
C {lab_pin.sym} 20 0 0 0 {name=l10 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -100 0 0 {name=MP0B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=l12 lab=vdda}
C {lab_pin.sym} 130 -100 0 0 {name=l13 lab=t0b}
C {lab_pin.sym} 170 -70 0 0 {name=l14 lab=t0}
C {lab_pin.sym} 170 -100 0 0 {name=l15 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=MN0B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 0 {name=l17 lab=t0}
C {lab_pin.sym} 130 0 0 0 {name=l18 lab=t0b}
C {lab_pin.sym} 170 30 0 0 {name=l19 lab=vssa}
C {lab_pin.sym} 170 0 0 0 {name=l20 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l22 lab=vdda}
C {lab_pin.sym} 280 -100 0 0 {name=l23 lab=trim1}
C {lab_pin.sym} 320 -70 0 0 {name=l24 lab=t1b}
C {lab_pin.sym} 320 -100 0 0 {name=l25 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN1A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l27 lab=t1b}
C {lab_pin.sym} 280 0 0 0 {name=l28 lab=trim1}
C {lab_pin.sym} 320 30 0 0 {name=l29 lab=vssa}
C {lab_pin.sym} 320 0 0 0 {name=l30 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -100 0 0 {name=MP1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -130 0 0 {name=l32 lab=vdda}
C {lab_pin.sym} 430 -100 0 0 {name=l33 lab=t1b}
C {lab_pin.sym} 470 -70 0 0 {name=l34 lab=t1}
C {lab_pin.sym} 470 -100 0 0 {name=l35 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MN1B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l37 lab=t1}
C {lab_pin.sym} 430 0 0 0 {name=l38 lab=t1b}
C {lab_pin.sym} 470 30 0 0 {name=l39 lab=vssa}
C {lab_pin.sym} 470 0 0 0 {name=l40 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l42 lab=vdda}
C {lab_pin.sym} 580 -100 0 0 {name=l43 lab=trim2}
C {lab_pin.sym} 620 -70 0 0 {name=l44 lab=t2b}
C {lab_pin.sym} 620 -100 0 0 {name=l45 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l47 lab=t2b}
C {lab_pin.sym} 580 0 0 0 {name=l48 lab=trim2}
C {lab_pin.sym} 620 30 0 0 {name=l49 lab=vssa}
C {lab_pin.sym} 620 0 0 0 {name=l50 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -100 0 0 {name=MP2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -130 0 0 {name=l52 lab=vdda}
C {lab_pin.sym} 730 -100 0 0 {name=l53 lab=t2b}
C {lab_pin.sym} 770 -70 0 0 {name=l54 lab=t2}
C {lab_pin.sym} 770 -100 0 0 {name=l55 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 0 0 0 {name=MN2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l57 lab=t2}
C {lab_pin.sym} 730 0 0 0 {name=l58 lab=t2b}
C {lab_pin.sym} 770 30 0 0 {name=l59 lab=vssa}
C {lab_pin.sym} 770 0 0 0 {name=l60 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP3A l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l62 lab=vdda}
C {lab_pin.sym} 880 -100 0 0 {name=l63 lab=trim3}
C {lab_pin.sym} 920 -70 0 0 {name=l64 lab=t3b}
C {lab_pin.sym} 920 -100 0 0 {name=l65 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN3A l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l67 lab=t3b}
C {lab_pin.sym} 880 0 0 0 {name=l68 lab=trim3}
C {lab_pin.sym} 920 30 0 0 {name=l69 lab=vssa}
C {lab_pin.sym} 920 0 0 0 {name=l70 lab=vssa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -100 0 0 {name=MP3B l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 0 {name=l72 lab=vdda}
C {lab_pin.sym} 1030 -100 0 0 {name=l73 lab=t3b}
C {lab_pin.sym} 1070 -70 0 0 {name=l74 lab=t3}
C {lab_pin.sym} 1070 -100 0 0 {name=l75 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=MN3B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 0 {name=l77 lab=t3}
C {lab_pin.sym} 1030 0 0 0 {name=l78 lab=t3b}
C {lab_pin.sym} 1070 30 0 0 {name=l79 lab=vssa}
C {lab_pin.sym} 1070 0 0 0 {name=l80 lab=vssa}
T {PMOS twice the NMOS width for a balanced threshold near vdda/2} 0 80 0 0 0.2 0.2 {}
