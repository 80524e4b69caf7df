v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -600 -760 0 0 0.3 0.3 {}
T {bpf_lead.sch : tracking lead resistor under a fixed plate} -600 -730 0 0 0.3 0.3 {}
T {==============================================================================} -600 -700 0 0 0.3 0.3 {}
T {The bottom plate sits at vssa, so the device runs in triode at Vgs = vdda and Vds = 0, and its resistance follows the pair's speed over corners.} -600 -660 0 0 0.22 0.22 {}
C {iopin.sym} -600 -560 0 0 {name=p1 lab=bot}
C {ipin.sym} -600 -540 0 0 {name=p2 lab=vdda}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=vssa}

T {Lead resistor} -400 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M1 l="'length'" w="'width'" ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l1 lab=bot}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} -280 30 0 0 {name=l3 lab=vssa}
C {lab_pin.sym} -280 0 0 0 {name=l4 lab=vssa}
T {L = 1u gives R from ss_cold to ff_hot in the ratio the lag needs, 690 ohm at tt} -400 50 0 0 0.2 0.2 {}

T {Estimated wire loads} -400 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -200 200 0 0 {name=C1 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} -200 170 0 0 {name=l5 lab=bot}
C {lab_pin.sym} -200 230 0 0 {name=l6 lab=vssa}
T {plate bottom to device} -240 250 0 0 0.2 0.2 {}
